# Planted faults: scarp_trxtol3

Each fault is drawn into a copy of the layout (never the schematic), extracted with Magic and run through the overstress check (a `rate` fault: through the receiver bench at its rate, tt, which the intact cell passes); it must fail for its stated reason.
Regenerate: `scarp faults scarp_trxtol3`.

| fault | expected reason | caught | first failures |
|---|---|---|---|
| gates of the two blocking devices swapped | overstress | yes | tt/receive_low: quasi-static: overstress: MPI1=XMPI1(NB,N1,VDD) DC vgd=1.649 V > 1.2 V (state 1 of 2); tt/receive_low: quasi-static: overstress: Xm10(PAD,G1,N2) DC vgd=2.100 V > 1.2 V (state 1 of 2); tt/receive_low: quasi-static: overstress: MN0=XMN0(VSS,PD,N1) DC vgs=1.649 V > 1.2 V (state 1 of 2) |
| MNR contact removed (node 2 not restored while the pad is high) | settle | yes | tt/receive_high: static current: VDD draws 21.44 uA 12 ns into the hold > 1 uA; tt/receive_high: static current: VDD2 draws 21.25 uA 12 ns into the hold > 1 uA; tt/receive_high: settle: N2 not at 2.40 V within 5 ns of the last edge (off by 0.41 V at 25.1 ns) |
| MPK contact removed (node N2X not clamped while the pad is low) | overstress | yes | tt/transmit_low: overstress: MNR=XMNR(N2X,PAD,N2) DC vgd=1.406 V > 1.2 V; tt/transmit_low: overstress: MNR=XMNR(N2X,PAD,N2) DC vds=1.406 V > 1.2 V; tt/transmit_low: overstress: Xm46(N2X,N2,a_64988_418_h) DC vgs=1.406 V > 1.2 V |
| coupling capacitor MCP's plate cut (its gate contact on PAD removed; every DC state is still reached) | rate | yes | tt/bench at 1 GHz: stress XMN2(PAD,G2,N2) vgd 45.6 %, vds 42.1 %: any 50.1 % |
