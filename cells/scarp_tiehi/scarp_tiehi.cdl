* scarp_tiehi: double-height tie-high. Hand-written schematic.
* A is held low by MN0 alone, B high by MP0 alone; the output is a drain (MP1).
.SUBCKT scarp_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MP1 L_HI A VDD VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=1
MP0 B A VDD VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=1
MN0 A B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
