* scarp_rxtol3: 3xVDD-tolerant nMOS-blocking receiver (Ker & Chen, JSSC, sec. IV),
* re-sized for SG13G2 1.2 V thin-oxide devices. Hand-written schematic.
*
* PAD (0..3.3 V) -> MN2 (gate G2: VDD or VDD2) -> N2 -> MN1 (gate VDD) -> N1 -> INV1 -> NB
* MP1 (gate NB) restores N1 to VDD so INV1 draws no static current.
* Gate bias of MN2: a cross-coupled pMOS pair MPA/MPB from VDD2 (in its own NWell at VDD2)
* and nMOS pair MNA/MNB clamping the low side at VDD hold G2/G2B at VDD or VDD2;
* MOS coupling capacitors CC1 (G2 over N3) and CC2 (G2B over N5) flip them on each edge
* of the received signal; diode strings DS1 (G2->N3) and DS2 (G2B->NB) of diode-connected
* nMOS set the initial state (turn-on a little above VDD), DS2 ending on N5.
.SUBCKT scarp_rxtol3 PAD DIN VDD VDD2 VSS
*.PININFO PAD:I DIN:O VDD:B VDD2:B VSS:B
* blocking pair
MN2 PAD G2 N2 VSS sg13_lv_nmos m=1 w=8.0u l=130.00n ng=8
MN1 N2 VDD N1 VSS sg13_lv_nmos m=1 w=8.0u l=130.00n ng=8
* input inverter, restore, output buffers
MP1 N1 NB VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNI1 NB N1 VSS VSS sg13_lv_nmos m=1 w=2.0u l=130.00n ng=2
MPI1 NB N1 VDD VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MNI2 DIN NB VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPI2 DIN NB VDD VDD sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
* plate drivers, skewed so that in either direction the falling plate moves first:
* N3 (plate of CC1, under G2) = not NB; N5 (plate of CC2, under G2B) = NB, two stages on
MNI3 N3 NB VSS VSS sg13_lv_nmos m=1 w=2.0u l=130.00n ng=2
MPI3 N3 NB VDD VDD sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNI4 N4 NB VSS VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MPI4 N4 NB VDD VDD sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNI5 N5 N4 VSS VSS sg13_lv_nmos m=1 w=2.0u l=130.00n ng=2
MPI5 N5 N4 VDD VDD sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
* dynamic gate bias: latch between VDD and VDD2
MPA G2 G2B VDD2 VDD2 sg13_lv_pmos m=1 w=1.0u l=500.00n ng=2
MPB G2B G2 VDD2 VDD2 sg13_lv_pmos m=1 w=1.0u l=500.00n ng=2
MNA G2 G2B VDD VSS sg13_lv_nmos m=1 w=500.00n l=500.00n ng=1
MNB G2B G2 VDD VSS sg13_lv_nmos m=1 w=500.00n l=500.00n ng=1
* static pull-downs (the scarp_lsbias principle): a voltage limiter MPL* (gate VDD, body on
* its source in a well of its own), a cascode MNC* (gate VDD) and a switch MNS* pull G2 to
* VDD while the pad is low (N5 high) and G2B while it is high (N3 high); MPX* hold the
* cascode foot at VDD while the switch is off. They fix the DC state; the capacitors make
* the edges fast.
MPL1 G2 VDD Y1 G2 sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNC1 Y1 VDD X1 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MNS1 X1 N5 VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPX1 X1 N5 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MPL2 G2B VDD Y2 G2B sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNC2 Y2 VDD X2 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MNS2 X2 N3 VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPX2 X2 N3 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* coupling capacitors (lv nMOS, gate over shorted source/drain, always inverted)
MCC1 N3 G2 N3 VSS sg13_lv_nmos m=1 w=12.0u l=1.0u ng=12
MCC2 N5 G2B N5 VSS sg13_lv_nmos m=1 w=12.0u l=1.0u ng=12
* diode strings
MD11 G2 G2 D11 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD12 D11 D11 D12 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD13 D12 D12 D13 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD14 D13 D13 N3 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD21 G2B G2B D21 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD22 D21 D21 D22 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD23 D22 D22 D23 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD24 D23 D23 N5 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
.ENDS
