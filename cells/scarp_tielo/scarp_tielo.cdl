* scarp_tielo: double-height tie-low. Hand-written schematic.
* A is held low by MN0 alone, B high by MP0 alone; the output is a drain (MN1).
.SUBCKT scarp_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN1 L_LO B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN0 A B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 B A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
.ENDS
