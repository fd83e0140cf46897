* scarp_isolo_1: isolation cell, 1.2 V domain, clamps X low while ISO is high.
* Hand-written schematic. X = A & !ISO as NAND(A, ISOB) + inverter: with ISO high the
* NAND's series nMOS (gate ISOB) is off and its pMOS (gate ISOB) holds N at VDD, so a
* floating or mid-level A (its domain switched off) draws no crowbar current.
.SUBCKT scarp_isolo_1 A ISO X VDD VSS
*.PININFO A:I ISO:I X:O VDD:B VSS:B
MNI ISOB ISO VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPI ISOB ISO VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNA N A M VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNB M ISOB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPA N A VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MPB N ISOB VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNO X N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPO X N VDD VDD sg13_lv_pmos m=1 w=1.5u l=130.00n ng=2
.ENDS
