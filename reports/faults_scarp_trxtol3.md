# Planted faults: scarp_trxtol3

Each fault is drawn into a copy of the layout (never the schematic), extracted with Magic and run through the overstress check; it must fail for its stated reason.
Regenerate: `scarp faults scarp_trxtol3`.

| fault | expected reason | caught | first failures |
|---|---|---|---|
| gates of the two blocking devices swapped | overstress | yes | tt/receive_high: overstress: XMN0(VSS,PD,N1) DC vgs=1.452 V > 1.2 V; tt/receive_high: overstress: XMN0(VSS,PD,N1) DC vds=1.452 V > 1.2 V; tt/receive_high: overstress: Xm4(PAD,G1,N2) DC vgd=2.069 V > 1.2 V |
| MP1 contact removed (node 1 not restored) | overstress | yes | tt/receive_high: overstress: XMN0(VSS,PD,N1) DC vgs=1.214 V > 1.2 V; tt/receive_high: overstress: XMN0(VSS,PD,N1) DC vds=1.214 V > 1.2 V; tt/receive_high: overstress: XMNS2(X2,N1,VSS) DC vgs=1.214 V > 1.2 V |
| MPK contact removed (node N2X not clamped while the pad is low) | overstress | yes | tt/transmit_low: overstress: XMPRC(N2,G1,N2X) DC vds=1.304 V > 1.2 V; tt/transmit_low: overstress: Xm46(a_56516_418_h,N2,N2X) DC vgs=1.304 V > 1.2 V; tt/transmit_low: overstress: Xm46(a_56516_418_h,N2,N2X) DC vgd=1.304 V > 1.2 V |
