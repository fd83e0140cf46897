* scarp_rxtol3: 3xVDD-tolerant nMOS-blocking receiver (Ker & Chen, JSSC, sec. IV),
* re-sized for SG13G2 1.2 V thin-oxide devices. Hand-written schematic.
*
* PAD (0..3.3 V) -> MN2 (gate G2: VDD or VDD2) -> N2 -> MN1 (gate VDD) -> N1 -> INV1 -> NB
* MP1 (gate NB) restores N1 to VDD so INV1 draws no static current.
* Gate bias of MN2: a cross-coupled pMOS pair MPA/MPB from VDD2 (in its own NWell at VDD2)
* and nMOS pair MNA/MNB clamping the low side at VDD hold G2/G2B at VDD or VDD2;
* MOS coupling capacitors CC1 (G2 over N3) and CC2 (G2B over NB) flip them on each edge
* of the received signal; diode strings DS1 (G2->N3) and DS2 (G2B->NB) of diode-connected
* nMOS set the initial state (turn-on a little above VDD).
.SUBCKT scarp_rxtol3 PAD DIN VDD VDD2 VSS
*.PININFO PAD:I DIN:O VDD:B VDD2:B VSS:B
* blocking pair
MN2 PAD G2 N2 VSS sg13_lv_nmos m=1 w=8.0u l=130.00n ng=8
MN1 N2 VDD N1 VSS sg13_lv_nmos m=1 w=8.0u l=130.00n ng=8
* input inverter, restore, output buffers
MP1 N1 NB VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MNI1 NB N1 VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPI1 NB N1 VDD VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=2
MNI2 DIN NB VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPI2 DIN NB VDD VDD sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNI3 N3 NB VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPI3 N3 NB VDD VDD sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
* dynamic gate bias: latch between VDD and VDD2
MPA G2 G2B VDD2 VDD2 sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MPB G2B G2 VDD2 VDD2 sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MNA G2 G2B VDD VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNB G2B G2 VDD VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* coupling capacitors (lv nMOS, gate over shorted source/drain, always inverted)
MCC1 N3 G2 N3 VSS sg13_lv_nmos m=1 w=4.0u l=1.0u ng=4
MCC2 NB G2B NB VSS sg13_lv_nmos m=1 w=4.0u l=1.0u ng=4
* diode strings
MD11 G2 G2 D11 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD12 D11 D11 D12 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD13 D12 D12 N3 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD21 G2B G2B D21 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD22 D21 D21 D22 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD23 D22 D22 NB VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
.ENDS
