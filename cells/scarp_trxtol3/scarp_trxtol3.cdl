* scarp_trxtol3: 3xVDD-tolerant nMOS-blocking transceiver (Ker & Chen, JSSC, sec. IV, Fig. 11,
* Table II, Fig. 12), re-sized for SG13G2 1.2 V thin-oxide devices. Hand-written schematic.
*
* Transmit (OE = 1): pre-driver PUN = !(A & OE), PD = !A & OE drives MP0 / MN0 on node 1 (N1);
* N1 reaches the pad through the blocking pair MN1 (gate G1) and MN2 (gate G2).
* Table II: transmit low: G1 = G2 = VDD; transmit high: G1 = G2 = VDD2 (so the pad reaches the
* full VDD); receive: G1 = VDD, G2 = VDD / VDD2 following the pad.
* G1: a GND/VDD -> VDD/VDD2 converter (the scarp_lsbias principle) from TXH = A & OE and PUN,
* followed by a VDD/VDD2 inverter that drives the large gate.
* G2: the receive path of scarp_rxtol3 (issue 14) copied, G2 being MN2's gate itself, with the
* receiver's fix (branch rx2, 45920f8): node 2 is restored through MNR (gate PAD), so it never
* lifts node 2 above pad - Vt and the cell cannot drive its released pad (the old MPRC held a
* pad pulled low through 10 kohm at 1.78 V); MP1 a weak keeper; MNP (gate N2) restores node 1
* while node 2 is high. Issue 30: the receiver's MNA (G2 to VDD, gate G2B) is gone here too: on a
* slow pad rise it held G2 at 1.29 V against MPA (G2B stopped at 2.09 V by MPB against MNS2), a
* second DC state with the pad high (MN2 at 2.01 V, 705 uA from VDD2). G2 at VDD is held by MPF
* (off while node 2 is high) and the MPL1 branch (off while the pad is high) alone.
* Issue 8 (receive at speed): MPF's and MPK's VDD terminals were on G1. G1 is MN1's 48u gate and
* follows its channel on every pad edge (1.9 V on a rise, 1.0 V on a fall, extracted, tt): N2X
* followed G1 below VDD (MPR above 1.2 V) and MPF passed G2's charge into G1; and G2 rose 0.15 V
* above VDD2 on each rising pad (MN2's channel lifts it as node 2 rises, MCP couples the edge)
* and came back only through MPA (1.6u): MPF's Vds above 1.2 V for 89 % of the half period even
* at 0.25 GHz. Now MPF and MPK each have a terminal node of their own (GF, GK), driven like G1
* (VDD in receive and transmit-low, VDD2 in transmit-high, so the latch still holds G2 at
* VDD2 while transmitting high), and the receive path is re-sized so that G2 and N1 approach their
* levels from the safe side: MPF 21.6u (pulls G2 down while node 2 lags), MPA 3.2u, MPB 7.2u,
* MNB 9u, MCP 18u, MCQ 6u, MPR 19.2u, MNR 16u, MPK 9.6u, MNP 6u, MR1/MR2 0.5u (the receiver's),
* MNI1 2u / MPI1 4.8u and MP1 0.5/2.0 um (the pad released to 0 through 10 kohm crosses the
* inverter threshold within the logic check's 6 ns at ss). Chosen on the extracted netlist with
* the receive bench (char/rxbench.py) and the tri-state logic check.
.SUBCKT scarp_trxtol3 A OE PAD DIN VDD VDD2 VSS
*.PININFO A:I OE:I PAD:B DIN:O VDD:B VDD2:B VSS:B
* ---- pre-driver (VDD domain): OEB = !OE, PUN = !(A & OE), PD = !(A | OEB), TXH = !PUN
MNOE OEB OE VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPOE OEB OE VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MPU1 PUN A VDD VDD sg13_lv_pmos m=1 w=4.0u l=130.00n ng=5
MPU2 PUN OE VDD VDD sg13_lv_pmos m=1 w=4.0u l=130.00n ng=5
MNU1 PUN A XU VSS sg13_lv_nmos m=1 w=6.0u l=130.00n ng=4
MNU2 XU OE VSS VSS sg13_lv_nmos m=1 w=6.0u l=130.00n ng=4
MPD1 YD A VDD VDD sg13_lv_pmos m=1 w=8.0u l=130.00n ng=10
MPD2 PD OEB YD VDD sg13_lv_pmos m=1 w=8.0u l=130.00n ng=10
MND1 PD A VSS VSS sg13_lv_nmos m=1 w=3.0u l=130.00n ng=2
MND2 PD OEB VSS VSS sg13_lv_nmos m=1 w=3.0u l=130.00n ng=2
MNT TXH PUN VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPT TXH PUN VDD VDD sg13_lv_pmos m=1 w=1.6u l=130.00n ng=2
* ---- output stage and blocking pair
MP0 N1 PUN VDD VDD sg13_lv_pmos m=1 w=48.0u l=130.00n ng=60
MN0 N1 PD VSS VSS sg13_lv_nmos m=1 w=48.0u l=130.00n ng=32
MN1 N2 G1 N1 VSS sg13_lv_nmos m=1 w=48.0u l=130.00n ng=32
MN2 PAD G2 N2 VSS sg13_lv_nmos m=1 w=48.0u l=130.00n ng=32
* ---- G1 converter (GND/VDD -> VDD/VDD2; scarp_lsbias principle): GZ = VDD2 when TXH = 1
* Sized as scarp_rxtol3's G2/G2B latch and pull-downs (MPA/MPB 1.6u, MPL2 6.4u, MNC2/MNS2 4u):
* with the scarp_lsbias sizes (pMOS 0.3u/1u) G1 fell 13.8 ns after A (GZB lifted by a 0.3u/1u
* pMOS into the 12.5u G1 inverter), VDD2 -> VDD through MPG1/MNG1 meanwhile (0.8 mA at tt);
* with these sizes it falls in 1.0 ns tt / 1.3 ns ss (extracted netlist, 5 pF at the pad).
MPAG GZ GZB VDD2 VDD2 sg13_lv_pmos m=1 w=1.6u l=0.13u ng=2
MPBG GZB GZ VDD2 VDD2 sg13_lv_pmos m=1 w=1.6u l=0.13u ng=2
MNAG GZ GZB VDD VSS sg13_lv_nmos m=1 w=500.00n l=500.00n ng=1
MNBG GZB GZ VDD VSS sg13_lv_nmos m=1 w=500.00n l=500.00n ng=1
MPLG1 GZ VDD YG1 GZ sg13_lv_pmos m=1 w=6.4u l=130.00n ng=8
MNCG1 YG1 VDD XG1 VSS sg13_lv_nmos m=1 w=4.0u l=130.00n ng=4
MNIG1 XG1 PUN VSS VSS sg13_lv_nmos m=1 w=4.0u l=130.00n ng=4
MPXG1 XG1 PUN VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MPLG2 GZB VDD YG2 GZB sg13_lv_pmos m=1 w=6.4u l=130.00n ng=8
MNCG2 YG2 VDD XG2 VSS sg13_lv_nmos m=1 w=4.0u l=130.00n ng=4
MNIG2 XG2 TXH VSS VSS sg13_lv_nmos m=1 w=4.0u l=130.00n ng=4
MPXG2 XG2 TXH VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* edge coupling (as the receiver's MCC1/MCC2): nMOS capacitors, gate on GZ over TXH and on
* GZB over PUN, always 1.2 V across and inverted; they flip the latch on each edge, the
* static pull-downs above fix the DC state (sizes of scarp_lsbias, whose ratio is proven)
MCG1 TXH GZ TXH VSS sg13_lv_nmos m=1 w=6.0u l=1.0u ng=6
MCG2 PUN GZB PUN VSS sg13_lv_nmos m=1 w=6.0u l=1.0u ng=6
* G1 = not GZB in the VDD/VDD2 domain (pMOS in a VDD2 well, nMOS source at VDD)
MPG1 G1 GZB VDD2 VDD2 sg13_lv_pmos m=1 w=8.0u l=130.00n ng=10
MNG1 G1 GZB VDD VSS sg13_lv_nmos m=1 w=4.5u l=130.00n ng=3
* ---- receive path of scarp_rxtol3 (MN2/MN1 above are its blocking pair)
* node 1 restored to VDD while node 2 is high (rx2: MNP, gate N2, in place of the MCM bootstrap,
* which coupled N1 to 1.36 V for 2 ns on each rising pad once MP1 became a weak keeper)
MNP VDD N2 N1 VSS sg13_lv_nmos m=1 w=6.0u l=130.00n ng=6
* active restore of node 2 to VDD2 (pad high); N2X clamped to VDD (pad low)
MPR N2X G2B VDD2 VDD2 sg13_lv_pmos m=1 w=19.2u l=0.13u ng=24
MNR N2X PAD N2 VSS sg13_lv_nmos m=1 w=16.0u l=130.00n ng=16
MPK GK N2 N2X VDD2 sg13_lv_pmos m=1 w=9.6u l=0.13u ng=12
* pad-driven gate bias: edge coupling onto G2, fast pull of G2 to VDD when node 2 falls
MCP G2 PAD G2 VSS sg13_lv_nmos m=1 w=18.0u l=1.0u ng=12
MCQ PAD G2 PAD VSS sg13_lv_nmos m=1 w=6.0u l=1.0u ng=6
MPF GF N2 G2 VDD2 sg13_lv_pmos m=1 w=21.6u l=0.13u ng=27
* MPF's and MPK's VDD terminals GF and GK: each its own node, driven like G1
* (VDD in receive and transmit-low, VDD2 in transmit-high), apart from G1 so that MN1's gate
* coupling does not reach N2X or G2's pull-down. Without the pMOS (MPGF/MPGK) GF floated in
* transmit-high and G2 stayed near VDD (pad at 0.74 V against a 10 kohm pull-down).
* Their gates are GZB2, GZB's level from its own inverter on GZ (MPGB/MNGB): on GZB itself the
* 38u of gates slowed GZB's last approach to VDD in transmit-high, and MNF/MNK (drain at VDD2)
* leaked 2.6 uA VDD2 -> VDD 12 ns into the hold after the supplies ramped (ss).
MPGB GZB2 GZ VDD2 VDD2 sg13_lv_pmos m=1 w=3.2u l=0.13u ng=4
MNGB GZB2 GZ VDD VSS sg13_lv_nmos m=1 w=4.0u l=130.00n ng=4
MNF GF GZB2 VDD VSS sg13_lv_nmos m=1 w=16.0u l=130.00n ng=16
MNK GK GZB2 VDD VSS sg13_lv_nmos m=1 w=16.0u l=130.00n ng=16
MPGF GF GZB2 VDD2 VDD2 sg13_lv_pmos m=1 w=4.0u l=0.13u ng=5
MPGK GK GZB2 VDD2 VDD2 sg13_lv_pmos m=1 w=1.6u l=0.13u ng=2
* start-up: diode string from the pad to G2, inner nodes returned to G2 while the pad is low
MD1 PAD PAD D1 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MD2 D1 D1 D2 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MD3 D2 D2 G2 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MR1 D1 PAD G2 D1 sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MR2 D2 PAD G2 D2 sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* input inverter, restore, output buffer
MP1 N1 NB VDD VDD sg13_lv_pmos m=1 w=0.5u l=2.0u ng=1
MNI1 NB N1 VSS VSS sg13_lv_nmos m=1 w=2.0u l=130.00n ng=2
MPI1 NB N1 VDD VDD sg13_lv_pmos m=1 w=4.8u l=0.13u ng=6
MNI2 DIN NB VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPI2 DIN NB VDD VDD sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
* gate-bias latch between VDD and VDD2
MPA G2 G2B VDD2 VDD2 sg13_lv_pmos m=1 w=3.2u l=0.13u ng=4
MPB G2B G2 VDD2 VDD2 sg13_lv_pmos m=1 w=7.2u l=0.13u ng=9
MNB G2B G2 VDD VSS sg13_lv_nmos m=1 w=9.0u l=130.00n ng=9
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
