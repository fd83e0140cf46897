# Planted faults: scarp_rxtol3

Each fault is drawn into a copy of the layout (never the schematic), extracted with Magic and run through the overstress check; it must fail for its stated reason.
Regenerate: `scarp faults scarp_rxtol3`.

| fault | expected reason | caught | first failures |
|---|---|---|---|
| gates of the two blocking devices swapped | overstress | yes | tt/receive_high: overstress: X40(PAD,VDD,N2) DC vgd=2.100 V > 1.2 V; tt/receive_high: overstress: X40(PAD,VDD,N2) DC vds=2.100 V > 1.2 V; tt/receive_high: overstress: X42(N2,VDD,PAD) DC vgs=2.100 V > 1.2 V |
| MP1 contact removed (node 1 not restored) | settle | yes | tt/receive_high: settle: N1 not at 1.20 V within 5 ns of the last edge (off by 0.32 V at 35.1 ns); tt/pad_3v3_ramped: settle: N1 not at 1.20 V within 5 ns of the last edge (off by 0.28 V at 105.0 ns) |
| a coupling capacitor's plate cut | settle | yes | tt/pad_0_ramped: settle: G2 not at 1.20 V within 5 ns of the last edge (off by 0.61 V at 105.0 ns) |
