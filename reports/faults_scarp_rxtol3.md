# Planted faults: scarp_rxtol3

Each fault is drawn into a copy of the layout (never the schematic), extracted with Magic and run through the overstress check (a `rate` fault: through the receiver bench at its rate, tt, which the intact cell passes); it must fail for its stated reason.
Regenerate: `scarp faults scarp_rxtol3`.

| fault | expected reason | caught | first failures |
|---|---|---|---|
| gates of the two blocking devices swapped | overstress | yes | tt/receive_high: overstress: MNI1=X14(NB,N1,VSS) DC vgs=1.504 V > 1.2 V; tt/receive_high: overstress: MNI1=X14(NB,N1,VSS) DC vgd=1.504 V > 1.2 V; tt/receive_high: overstress: MPI1=X17(NB,N1,VDD) DC vgd=1.504 V > 1.2 V |
| MNR contact removed (node 2 not restored while the pad is high) | settle | yes | tt/receive_high: static current: VDD draws 18.46 uA 24 ns into the hold > 1 uA; tt/receive_high: static current: VDD2 draws 18.40 uA 24 ns into the hold > 1 uA; tt/receive_high: settle: N2 not at 2.40 V within 5 ns of the last edge (off by 0.46 V at 35.1 ns) |
| MPK contact removed (node N2X not clamped while the pad is low) | overstress | yes | tt/receive_low: overstress: X9(a_8541_852_h,N2,N2X) DC vgs=1.295 V > 1.2 V; tt/receive_low: overstress: X9(a_8541_852_h,N2,N2X) DC vgd=1.295 V > 1.2 V; tt/receive_low: overstress: X10(N2X,N2,a_7917_852_h) DC vgs=1.295 V > 1.2 V |
| coupling capacitor MCP's plate cut (its gate contact on PAD removed; every DC state is still reached) | rate | yes | tt/bench at 1 GHz: stress X2(N2,VDD,N1) vgd |
