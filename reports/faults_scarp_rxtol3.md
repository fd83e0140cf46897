# Planted faults: scarp_rxtol3

Each fault is drawn into a copy of the layout (never the schematic), extracted with Magic and run through the overstress check (a `rate` fault: through the receiver bench at its rate, tt, which the intact cell passes); it must fail for its stated reason.
Regenerate: `scarp faults scarp_rxtol3`.

| fault | expected reason | caught | first failures |
|---|---|---|---|
| gates of the two blocking devices swapped | overstress | yes | tt/receive_low: quasi-static: overstress: MPX2=X1(X2,N1,VDD) DC vgd=1.504 V > 1.2 V (state 1 of 2); tt/receive_low: quasi-static: overstress: X2(N2,VDD,PAD) DC vgs=2.100 V > 1.2 V (state 1 of 2); tt/receive_low: quasi-static: overstress: MNS2=X5(VSS,N1,X2) DC vgs=1.504 V > 1.2 V (state 1 of 2) |
| MNR contact removed (node 2 not restored while the pad is high) | settle | yes | tt/receive_high: static current: VDD draws 16.97 uA 24 ns into the hold > 1 uA; tt/receive_high: static current: VDD2 draws 16.92 uA 24 ns into the hold > 1 uA; tt/receive_high: settle: N2 not at 2.40 V within 5 ns of the last edge (off by 0.44 V at 35.1 ns) |
| MPK contact removed (node N2X not clamped while the pad is low) | overstress | yes | tt/receive_low: overstress: X13(N2X,N2,a_9337_852_h) DC vgs=1.295 V > 1.2 V; tt/receive_low: overstress: X13(N2X,N2,a_9337_852_h) DC vgd=1.295 V > 1.2 V; tt/receive_low: overstress: X14(a_8921_852_h,N2,N2X) DC vgs=1.295 V > 1.2 V |
| coupling capacitor MCP's plate cut (its gate contact on PAD removed; every DC state is still reached) | rate | yes | tt/bench at 0.6 GHz: stress X13(N2X,N2,VDD) vgs |
