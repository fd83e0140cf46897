* scarp_isohi_1: isolation cell, 1.2 V domain, clamps X high while ISO is high.
* Hand-written schematic. X = A | ISO as NOR(A, ISO) + inverter: with ISO high the
* NOR's series pMOS (gate ISO) is off and its nMOS (gate ISO) holds N at VSS, so a
* floating or mid-level A (its domain switched off) draws no crowbar current.
.SUBCKT scarp_isohi_1 A ISO X VDD VSS
*.PININFO A:I ISO:I X:O VDD:B VSS:B
MNA N A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNB N ISO VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPB M ISO VDD VDD sg13_lv_pmos m=1 w=1.5u l=130.00n ng=2
MPA N A M VDD sg13_lv_pmos m=1 w=1.5u l=130.00n ng=2
MNO X N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPO X N VDD VDD sg13_lv_pmos m=1 w=1.5u l=130.00n ng=2
.ENDS
