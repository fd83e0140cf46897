* scarp_trxtol3: 3xVDD-tolerant nMOS-blocking transceiver (Ker & Chen, JSSC, sec. IV, Fig. 11,
* Table II, Fig. 12), re-sized for SG13G2 1.2 V thin-oxide devices. Hand-written schematic.
*
* Transmit (OE = 1): pre-driver PUN = !(A & OE), PD = !A & OE drives MP0 / MN0 on node 1 (N1);
* N1 reaches the pad through the blocking pair MN1 (gate G1) and MN2 (gate G2P).
* Table II: transmit low: G1 = G2P = VDD; transmit high: G1 = G2P = VDD2 (so the pad reaches the
* full VDD); receive: G1 = VDD, G2P = VDD / VDD2 following the pad.
* G1: a GND/VDD -> VDD/VDD2 converter (the scarp_lsbias principle) from TXH = A & OE and PUN,
* followed by a VDD/VDD2 inverter that drives the large gate.
* G2P: the receive path of scarp_rxtol3 (inverter on N1, MP1 restore, dynamic gate bias on
* G2/G2B) is kept whole; its latch node G2B drives a VDD/VDD2 inverter whose output is G2P.
* In transmit the receive inverter follows N1 (= A), so the same bias circuit lifts G2P to
* VDD2 when the buffer drives high and returns it to VDD when it drives low.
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
MN2 PAD G2P N2 VSS sg13_lv_nmos m=1 w=48.0u l=130.00n ng=32
* ---- G1 converter (GND/VDD -> VDD/VDD2; scarp_lsbias principle): GZ = VDD2 when TXH = 1
MPAG GZ GZB VDD2 VDD2 sg13_lv_pmos m=1 w=300.00n l=1.0u ng=1
MPBG GZB GZ VDD2 VDD2 sg13_lv_pmos m=1 w=300.00n l=1.0u ng=1
MNAG GZ GZB VDD VSS sg13_lv_nmos m=1 w=500.00n l=500.00n ng=1
MNBG GZB GZ VDD VSS sg13_lv_nmos m=1 w=500.00n l=500.00n ng=1
MPLG1 GZ VDD YG1 GZ sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNCG1 YG1 VDD XG1 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MNIG1 XG1 PUN VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPXG1 XG1 PUN VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MPLG2 GZB VDD YG2 GZB sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNCG2 YG2 VDD XG2 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MNIG2 XG2 TXH VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPXG2 XG2 TXH VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* edge coupling (as the receiver's MCC1/MCC2): nMOS capacitors, gate on GZ over TXH and on
* GZB over PUN, always 1.2 V across and inverted; they flip the latch on each edge, the
* static pull-downs above fix the DC state (sizes of scarp_lsbias, whose ratio is proven)
MCG1 TXH GZ TXH VSS sg13_lv_nmos m=1 w=6.0u l=1.0u ng=6
MCG2 PUN GZB PUN VSS sg13_lv_nmos m=1 w=6.0u l=1.0u ng=6
* G1 = not GZB in the VDD/VDD2 domain (pMOS in a VDD2 well, nMOS source at VDD)
MPG1 G1 GZB VDD2 VDD2 sg13_lv_pmos m=1 w=8.0u l=130.00n ng=10
MNG1 G1 GZB VDD VSS sg13_lv_nmos m=1 w=4.5u l=130.00n ng=3
* G2P = not G2B in the VDD/VDD2 domain
MPG2 G2P G2B VDD2 VDD2 sg13_lv_pmos m=1 w=8.0u l=130.00n ng=10
MNG2 G2P G2B VDD VSS sg13_lv_nmos m=1 w=4.5u l=130.00n ng=3
* ---- receive path of scarp_rxtol3 (MN2/MN1 above are the blocking pair)
MP1 N1 NB VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNI1 NB N1 VSS VSS sg13_lv_nmos m=1 w=2.0u l=130.00n ng=2
MPI1 NB N1 VDD VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MNI2 DIN NB VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPI2 DIN NB VDD VDD sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNI3 N3 NB VSS VSS sg13_lv_nmos m=1 w=2.0u l=130.00n ng=2
MPI3 N3 NB VDD VDD sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNI4 N4 NB VSS VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MPI4 N4 NB VDD VDD sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNI5 N5 N4 VSS VSS sg13_lv_nmos m=1 w=2.0u l=130.00n ng=2
MPI5 N5 N4 VDD VDD sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MPA G2 G2B VDD2 VDD2 sg13_lv_pmos m=1 w=1.0u l=500.00n ng=2
MPB G2B G2 VDD2 VDD2 sg13_lv_pmos m=1 w=1.0u l=500.00n ng=2
MNA G2 G2B VDD VSS sg13_lv_nmos m=1 w=500.00n l=500.00n ng=1
MNB G2B G2 VDD VSS sg13_lv_nmos m=1 w=500.00n l=500.00n ng=1
MPL1 G2 VDD Y1 G2 sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNC1 Y1 VDD X1 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MNS1 X1 N5 VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPX1 X1 N5 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MPL2 G2B VDD Y2 G2B sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNC2 Y2 VDD X2 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MNS2 X2 N3 VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPX2 X2 N3 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MCC1 N3 G2 N3 VSS sg13_lv_nmos m=1 w=12.0u l=1.0u ng=12
MCC2 N5 G2B N5 VSS sg13_lv_nmos m=1 w=12.0u l=1.0u ng=12
MD11 G2 G2 D11 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD12 D11 D11 D12 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD13 D12 D12 D13 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD14 D13 D13 N3 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD21 G2B G2B D21 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD22 D21 D21 D22 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD23 D22 D22 D23 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
MD24 D23 D23 N5 VSS sg13_lv_nmos m=1 w=300.00n l=500.00n ng=1
.ENDS
