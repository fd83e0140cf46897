* Test input for the input-current check: scarp_rxtol3's schematic as main had it at commit 5ba1e10
* (a latch-gated pMOS restore of node 2 that keeps the pad up), M devices written as X calls for ngspice.
.subckt scarp_rxold PAD DIN VDD VDD2 VSS
XN2 PAD G2 N2 VSS sg13_lv_nmos m=1 w=8.0u l=130.00n ng=8
XN1 N2 VDD N1 VSS sg13_lv_nmos m=1 w=8.0u l=130.00n ng=8
XCM N1 N2 N1 VSS sg13_lv_nmos m=1 w=4.0u l=1.0u ng=4
XPR N2X G2B VDD2 VDD2 sg13_lv_pmos m=1 w=6.4u l=0.13u ng=8
XPRC N2 VDD N2X VDD2 sg13_lv_pmos m=1 w=12.0u l=0.13u ng=15
XPK VDD N2 N2X VDD2 sg13_lv_pmos m=1 w=3.2u l=0.13u ng=4
XCP G2 PAD G2 VSS sg13_lv_nmos m=1 w=4.5u l=1.0u ng=3
XCQ PAD G2 PAD VSS sg13_lv_nmos m=1 w=6.0u l=1.0u ng=4
XPF VDD N2 G2 VDD2 sg13_lv_pmos m=1 w=3.2u l=0.13u ng=4
XD1 PAD PAD D1 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
XD2 D1 D1 D2 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
XD3 D2 D2 G2 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
XR1 D1 PAD G2 D1 sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
XR2 D2 PAD G2 D2 sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
XP1 N1 NB VDD VDD sg13_lv_pmos m=1 w=4.8u l=0.13u ng=6
XNI1 NB N1 VSS VSS sg13_lv_nmos m=1 w=4.0u l=130.00n ng=4
XPI1 NB N1 VDD VDD sg13_lv_pmos m=1 w=2.4u l=0.13u ng=3
XNI2 DIN NB VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
XPI2 DIN NB VDD VDD sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
XPA G2 G2B VDD2 VDD2 sg13_lv_pmos m=1 w=1.6u l=0.13u ng=2
XPB G2B G2 VDD2 VDD2 sg13_lv_pmos m=1 w=4.0u l=0.13u ng=5
XNB G2B G2 VDD VSS sg13_lv_nmos m=1 w=6.0u l=130.00n ng=6
XPL1 G2 VDD Y1 G2 sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
XNC1 Y1 VDD X1 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
XNS1 X1 NB VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
XPX1 X1 NB VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
XPL2 G2B VDD Y2 G2B sg13_lv_pmos m=1 w=6.4u l=130.00n ng=8
XNC2 Y2 VDD X2 VSS sg13_lv_nmos m=1 w=4.0u l=130.00n ng=4
XNS2 X2 N1 VSS VSS sg13_lv_nmos m=1 w=4.0u l=130.00n ng=4
XPX2 X2 N1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
.ends
