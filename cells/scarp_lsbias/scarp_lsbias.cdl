* scarp_lsbias: GND/VDD to VDD/VDD2 converter (VDD2 = 2*VDD) in 1.2 V thin-oxide devices.
* Hand-written schematic. The principle of the cascoded, voltage-limited level shifter
* (MB-JASS 2009 slides, "Level shifter based on 1.8 V devices"):
* - cross-coupled pMOS MPA/MPB from VDD2 (own NWell at VDD2) give Z/ZB their high level;
* - each side is pulled down through a voltage limiter (pMOS MPL*, gate VDD, body tied to
*   its source in a well of its own so it stops close to
*   VDD+|Vtp|), a cascode nMOS MNC* (gate VDD) and the input nMOS MNI*; MPX* hold the
*   cascode foot at VDD while the input is low, so no device ever sees more than VDD;
* - nMOS MNA/MNB (gates cross-coupled) finish the low level exactly at VDD.
* Z follows A: A = VDD gives Z = VDD2, ZB = VDD; A = 0 gives Z = VDD, ZB = VDD2.
.SUBCKT scarp_lsbias A Z ZB VDD VDD2 VSS
*.PININFO A:I Z:O ZB:O VDD:B VDD2:B VSS:B
MNINV AB A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPINV AB A VDD VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=2
* latch between VDD and VDD2
MPA Z ZB VDD2 VDD2 sg13_lv_pmos m=1 w=300.00n l=1.0u ng=1
MPB ZB Z VDD2 VDD2 sg13_lv_pmos m=1 w=300.00n l=1.0u ng=1
MNA Z ZB VDD VSS sg13_lv_nmos m=1 w=500.00n l=500.00n ng=1
MNB ZB Z VDD VSS sg13_lv_nmos m=1 w=500.00n l=500.00n ng=1
* pull-down of Z while A is low (input AB)
MPL1 Z VDD Y1 Z sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNC1 Y1 VDD X1 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MNI1 X1 AB VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPX1 X1 AB VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* pull-down of ZB while A is high (input A)
MPL2 ZB VDD Y2 ZB sg13_lv_pmos m=1 w=2.0u l=130.00n ng=4
MNC2 Y2 VDD X2 VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MNI2 X2 A VSS VSS sg13_lv_nmos m=1 w=1.0u l=130.00n ng=1
MPX2 X2 A VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
.ENDS
