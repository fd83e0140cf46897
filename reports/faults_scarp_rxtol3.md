# Planted faults: scarp_rxtol3

Each fault is drawn into a copy of the layout (never the schematic), extracted with Magic and run through the overstress check; it must fail for its stated reason.
Regenerate: `scarp faults scarp_rxtol3`.

| fault | expected reason | caught | first failures |
|---|---|---|---|
| gates of the two blocking devices swapped | overstress | yes | tt/receive_high: overstress: X1(VDD,NB,N1) DC vgs=1.436 V > 1.2 V; tt/receive_high: overstress: X2(VDD,N1,NB) DC vgs=1.436 V > 1.2 V; tt/receive_high: overstress: X4(NB,N1,VDD) DC vgd=1.436 V > 1.2 V |
| MP1 contact removed (node 1 not restored) | settle | yes | tt/receive_high: overstress: X2(VDD,N1,NB) DC vgs=1.405 V > 1.2 V; tt/receive_high: overstress: X4(NB,N1,VDD) DC vgd=1.405 V > 1.2 V; tt/receive_high: overstress: X22(NB,N1,VSS) DC vgs=1.405 V > 1.2 V |
| MPK contact removed (node N2X not clamped while the pad is low) | overstress | yes | tt/receive_low: overstress: X25(N2X,VDD,N2) DC vds=1.304 V > 1.2 V; tt/receive_low: overstress: X32(N2,VDD,N2X) DC vds=1.304 V > 1.2 V; tt/receive_low: overstress: X39(N2X,VDD,N2) DC vds=1.304 V > 1.2 V |
