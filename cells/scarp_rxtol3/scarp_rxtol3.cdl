* scarp_rxtol3: 3xVDD-tolerant nMOS-blocking receiver (Ker & Chen, JSSC, sec. IV),
* re-sized for SG13G2 1.2 V thin-oxide devices. Hand-written schematic.
*
* PAD (0..3.3 V) -> MN2 (gate G2: VDD or VDD2) -> N2 -> MN1 (gate VDD) -> N1 -> INV1 -> NB
* MP1 (gate NB) restores N1 to VDD so INV1 draws no static current.
*
* Protection at speed (issue 14): every stack node is driven, none is left to leakage.
* - Node 2 is restored actively to VDD2 while the pad is high (the paper's MN4 role):
*   MPR (gate G2B) and the cascode MPRC (gate VDD) from VDD2; their middle node N2X is
*   clamped to VDD by MPK (gate N2) while the pad is low, so no device of the pair sees
*   more than VDD. At DC MN2 then sees PAD - VDD2 (0.9 V tt, 1.14 V ss with 3.3 V).
* - G2 follows the pad edge itself, not a chain of inverters after the receiver:
*   MCP (nMOS capacitor, gate on PAD, channel on G2, inverted while the pad is above G2)
*   couples each pad edge onto G2; MPF (gate N2) pulls G2 to VDD as soon as node 2 falls
*   (the paper's MP4 role); the latch MPA/MPB/MNA/MNB between VDD and VDD2 holds G2/G2B,
*   its G2B inverter (MPB/MNB) strong, its G2 keepers (MPA/MNA) weak.
* - Static pull-downs (the scarp_lsbias principle): a voltage limiter MPL* (gate VDD, body
*   on its source in a well of its own), a cascode MNC* (gate VDD) and a switch MNS* pull
*   G2 to VDD while the pad is low (NB high) and G2B while it is high (N1 high); MPX* hold
*   the cascode foot at VDD while the switch is off. They fix the DC state in every mode.
.SUBCKT scarp_rxtol3 PAD DIN VDD VDD2 VSS
*.PININFO PAD:I DIN:O VDD:B VDD2:B VSS:B
* blocking pair
MN2 PAD G2 N2 VSS sg13_lv_nmos m=1 w=8.0u l=130.00n ng=8
MN1 N2 VDD N1 VSS sg13_lv_nmos m=1 w=8.0u l=130.00n ng=8
* active restore of node 2 to VDD2 (pad high); N2X clamped to VDD (pad low)
MPR N2X G2B VDD2 VDD2 sg13_lv_pmos m=1 w=2.4u l=0.13u ng=3
MPRC N2 VDD N2X VDD2 sg13_lv_pmos m=1 w=4.0u l=0.13u ng=5
MPK VDD N2 N2X VDD2 sg13_lv_pmos m=1 w=6.0u l=0.13u ng=8
* pad-driven gate bias: edge coupling onto G2, fast pull of G2 to VDD when node 2 falls
MCP G2 PAD G2 VSS sg13_lv_nmos m=1 w=4.0u l=1.0u ng=4
MPF VDD N2 G2 VDD2 sg13_lv_pmos m=1 w=8.0u l=0.13u ng=10
* input inverter, restore, output buffer
MP1 N1 NB VDD VDD sg13_lv_pmos m=1 w=3.0u l=0.13u ng=4
MNI1 NB N1 VSS VSS sg13_lv_nmos m=1 w=3.0u l=130.00n ng=3
MPI1 NB N1 VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=2
MNI2 DIN NB VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPI2 DIN NB VDD VDD sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
* gate-bias latch between VDD and VDD2
MPA G2 G2B VDD2 VDD2 sg13_lv_pmos m=1 w=1.0u l=0.13u ng=2
MPB G2B G2 VDD2 VDD2 sg13_lv_pmos m=1 w=2.4u l=0.13u ng=3
MNA G2 G2B VDD VSS sg13_lv_nmos m=1 w=500.00n l=500.00n ng=1
MNB G2B G2 VDD VSS sg13_lv_nmos m=1 w=4.0u l=130.00n ng=4
* static pull-downs
MPL1 G2 VDD Y1 G2 sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNC1 Y1 VDD X1 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MNS1 X1 NB VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPX1 X1 NB VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MPL2 G2B VDD Y2 G2B sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNC2 Y2 VDD X2 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MNS2 X2 N1 VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPX2 X2 N1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
.ENDS
