# Planted faults: scarp_rxtol3

Each fault is drawn into a copy of the layout (never the schematic), extracted with Magic and run through the overstress check (a `rate` fault: through the receiver bench at its rate, tt, which the intact cell passes); it must fail for its stated reason.
Regenerate: `scarp faults scarp_rxtol3`.

| fault | expected reason | caught | first failures |
|---|---|---|---|
| gates of the two blocking devices swapped | overstress | yes | tt/receive_low: quasi-static: overstress: MPI1=X10(VDD,N1,NB) DC vgs=1.498 V > 1.2 V (state 1 of 2); tt/receive_low: quasi-static: overstress: X14(N2,VDD,PAD) DC vgs=2.100 V > 1.2 V (state 1 of 2); tt/receive_low: quasi-static: overstress: X18(PAD,VDD,N2) DC vgd=2.100 V > 1.2 V (state 1 of 2) |
| MNR contact removed (node 2 not restored while the pad is high) | settle | yes | tt/receive_high: static current: VDD draws 19.72 uA 24 ns into the hold > 1 uA; tt/receive_high: static current: VDD2 draws 19.67 uA 24 ns into the hold > 1 uA; tt/receive_high: settle: N2 not at 2.40 V within 5 ns of the last edge (off by 0.46 V at 35.1 ns) |
| MPK contact removed (node N2X not clamped while the pad is low) | overstress | yes | tt/receive_low: overstress: X27(N2X,N2,a_7621_412_h) DC vgs=1.324 V > 1.2 V; tt/receive_low: overstress: X27(N2X,N2,a_7621_412_h) DC vgd=1.324 V > 1.2 V; tt/receive_low: overstress: X31(a_7205_412_h,N2,N2X) DC vgs=1.324 V > 1.2 V |
| coupling capacitor MCP's plate cut (its gate contact on PAD removed; every DC state is still reached) | rate | yes | tt/bench at 0.5 GHz: stress X1(N1,VDD,N2) vgs 24.0 %, vds 24.0 %: any 24.0 % |
