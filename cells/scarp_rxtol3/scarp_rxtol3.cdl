* scarp_rxtol3: 3xVDD-tolerant nMOS-blocking receiver (Ker & Chen, JSSC, sec. IV),
* re-sized for SG13G2 1.2 V thin-oxide devices. Hand-written schematic.
*
* PAD (0..3.3 V) -> MN2 (gate G2: VDD or VDD2) -> N2 -> MN1 (gate VDD) -> N1 -> INV1 -> NB
*
* A receiver never drives its pad (cell.yaml input_current: the pad left to 10 k / 1 k to 0 or
* to the I/O supply must end there with at most 1 uA). Every restore is therefore limited by
* the pad itself, never by a latch alone:
* - Node 2 is restored to VDD2 while the pad is high through MPR (gate G2B, from VDD2) and
*   MNR (gate PAD): MNR is the paper's MN4 with the pad as its gate, so node 2 can never rise
*   above PAD - Vt and MN2 only ever conducts from the pad inward. (Before: a pMOS cascode with
*   its gate on VDD; with the latch left high the pair held a pad pulled to 0 through 10 kohm
*   at 1.64 V, 164 uA from VDD2.) While the pad is low N2X is clamped to VDD by MPK (gate N2),
*   so MPR sees VDD2 - VDD and MNR N2X - PAD = VDD. At DC MN2 sees PAD - VDD2 (0.9 V tt,
*   1.14 V ss with a 3.3 V pad).
* - Node 1 is restored to VDD by MNP (gate N2): N1 <= N2 - Vt, so it is no keeper either.
*   MP1 (gate NB) is kept only as a weak keeper (0.5/1.0 um) that a 10 kohm pull overrides:
*   at its former 4.8 um it alone held the pad at 0.56 V through 10 kohm (MP1 -> MN1 -> MN2).
* - G2 follows the pad over its whole swing: MCP (gate PAD, channel G2: the upper part of the
*   swing) and MCQ (gate G2, channel PAD: the lower part) couple each edge onto G2; MCQ is
*   sized so that after the falling edge G2 approaches VDD from below (nothing on the pad side
*   is left above VDD during its settling).
* - MPF (gate N2) pulls G2 to VDD as soon as node 2 falls (the paper's MP4 role), from above
*   and from below; the latch MPA/MPB/MNB between VDD and VDD2 completes and holds G2/G2B.
* - Issue 30: nothing holds G2 at VDD while the pad is high. A weak MNA (G2 to VDD, gate G2B)
*   used to; on a pad edge slower than about 30 ns (tt), which couples nothing onto G2, N1 went
*   high, MNS2 pulled at G2B against MPB (on, G2 at VDD) and G2B stopped at 2.09 V, where MNA
*   still held G2 at 1.28 V against MPA and the diode string: a second DC state with the pad
*   high (MN2 at 2.02 V, 613 uA from VDD2) that any slow edge, a pull-up onto a bus, or a DC
*   sweep reached. MNA is gone: G2 at VDD is now held only by MPF (gate N2, off while node 2
*   is high) and the MPL1 branch (switch on NB, off while the pad is high), so with the pad
*   high the only DC state is G2 at VDD2 (a DC sweep of the pad flips G2 at 1.0-1.2 V pad in
*   tt, ss, ff, sf, fs, and ss/tt at -40, 25 and 125 C). The rows were annealed again without it.
* - Static pull-downs (the scarp_lsbias principle): a voltage limiter MPL* (gate VDD, body
*   on its source in a well of its own), a cascode MNC* (gate VDD) and a switch MNS* pull
*   G2 to VDD while the pad is low (NB high) and G2B while it is high (N1 high); MPX* hold
*   the cascode foot at VDD while the switch is off. They fix the DC state in every mode.
* - Start-up with the pad already high (supplies ramped under a 3.3 V pad): the limiter
*   leaves G2B at VDD + |Vtp|, too high to turn MPA on at ss, so the latch could rest with
*   G2 at VDD. A string of three nMOS diodes MD1-MD3 from the pad lifts G2 until MNB flips
*   the latch; at a 3.3 V pad with G2 at VDD2 the string holds 0.3-0.4 V per diode and
*   passes nA. MR1/MR2 (gate PAD, body on their own node) return the string's inner nodes
*   to G2 while the pad is low, so none is left floating.
* - Transceiver use: MPK's source and MPF's drain are the restore terminals on VDD; MNR's
*   gate is the pad, so while the buffer drives the pad high MNR restores node 2 as in
*   receive-high.
* - Sizes of the restore and bias devices (MPR, MNR, MPK, MCP, MCQ, MPF, MPA, MPB, MNB) are
*   set against the dense layout's own extraction (family rows, seed 12; issue 12): the
*   stack and G2 nodes sit at their 1.2 V stress limits at DC (VDD2 = 2 VDD), so the bench's
*   protection condition depends on the wiring as much as on the devices. Found by a random
*   search over these widths (finger counts kept, so the stored rows stay) on the rows'
*   extracted netlist, then confirmed on the re-extracted layout: 1.05 GHz tt, 0.98 GHz ss.
* - Issue 30 (MNA removed): its gate line left empty in seed 12's old rows needed four gaps
*   (56.60 um) and changed the wiring: with the sizes above G2 rose to 2.43 V after each pad
*   rise and stayed above VDD2 for 80 % of the half period (0.00 GHz tt). The rows were
*   annealed again without MNA (seed 12: 53.28 um) and the restore and bias devices re-set
*   on their extraction by three rounds of a local random search (finger counts kept; MNR, MN1
*   and MN2 only among widths that fold into the same fingers), each judged at 1.05 and
*   0.98 GHz tt without and 0.5 GHz tt with 1 pF at the pad, then confirmed on the
*   re-extracted cell (the first two rounds gave 0.91 GHz tt there): MPR 17.36u, MNR 13.5u,
*   MPK 12.4u, MCP 2.13u, MCQ 4.77u, MPF 3.62u, MPA 1.74u, MPB 6.405u, MNB 10.68u, MN1 and
*   MN2 7.8u. Bench: 1.05 GHz tt and ss, 0.55 GHz tt with 1 pF.
.SUBCKT scarp_rxtol3 PAD DIN VDD VDD2 VSS
*.PININFO PAD:I DIN:O VDD:B VDD2:B VSS:B
* blocking pair
MN2 PAD G2 N2 VSS sg13_lv_nmos m=1 w=7.8u l=130.00n ng=8
MN1 N2 VDD N1 VSS sg13_lv_nmos m=1 w=7.8u l=130.00n ng=8
* restore of node 1 to VDD while node 2 is high (N1 <= N2 - Vt)
MNP VDD N2 N1 VSS sg13_lv_nmos m=1 w=4.0u l=130.00n ng=4
* restore of node 2 to VDD2 (pad high), limited to PAD - Vt by MNR; N2X clamped to VDD (pad low)
MPR N2X G2B VDD2 VDD2 sg13_lv_pmos m=1 w=17.36u l=0.13u ng=14
MNR N2X PAD N2 VSS sg13_lv_nmos m=1 w=13.5u l=130.00n ng=12
MPK VDD N2 N2X VDD2 sg13_lv_pmos m=1 w=12.4u l=0.13u ng=10
* pad-driven gate bias: edge coupling onto G2, fast pull of G2 to VDD when node 2 falls
MCP G2 PAD G2 VSS sg13_lv_nmos m=1 w=2.13u l=1.0u ng=6
MCQ PAD G2 PAD VSS sg13_lv_nmos m=1 w=4.77u l=1.0u ng=6
MPF VDD N2 G2 VDD2 sg13_lv_pmos m=1 w=3.62u l=0.13u ng=4
* start-up: diode string from the pad to G2, inner nodes returned to G2 while the pad is low
MD1 PAD PAD D1 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MD2 D1 D1 D2 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MD3 D2 D2 G2 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MR1 D1 PAD G2 D1 sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MR2 D2 PAD G2 D2 sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* input inverter (MNI1 2u: its threshold above VDD - Vt, so DIN rises on the coupled G2 and the
* PAD->DIN rise delay is smooth in the input slew), weak keeper MP1, output buffer
MP1 N1 NB VDD VDD sg13_lv_pmos m=1 w=0.5u l=1.0u ng=1
MNI1 NB N1 VSS VSS sg13_lv_nmos m=1 w=2.0u l=130.00n ng=2
MPI1 NB N1 VDD VDD sg13_lv_pmos m=1 w=2.4u l=0.13u ng=3
MNI2 DIN NB VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPI2 DIN NB VDD VDD sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
* gate-bias latch between VDD and VDD2
MPA G2 G2B VDD2 VDD2 sg13_lv_pmos m=1 w=1.74u l=0.13u ng=2
MPB G2B G2 VDD2 VDD2 sg13_lv_pmos m=1 w=6.405u l=0.13u ng=7
MNB G2B G2 VDD VSS sg13_lv_nmos m=1 w=10.68u l=130.00n ng=12
* static pull-downs
MPL1 G2 VDD Y1 G2 sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNC1 Y1 VDD X1 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MNS1 X1 NB VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPX1 X1 NB VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MPL2 G2B VDD Y2 G2B sg13_lv_pmos m=1 w=6.4u l=130.00n ng=8
MNC2 Y2 VDD X2 VSS sg13_lv_nmos m=1 w=4.0u l=130.00n ng=4
MNS2 X2 N1 VSS VSS sg13_lv_nmos m=1 w=4.0u l=130.00n ng=4
MPX2 X2 N1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
.ENDS
