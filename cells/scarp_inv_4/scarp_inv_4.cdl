* scarp_inv_4: single-height thin-oxide inverter, drive 4 (4 parallel fingers, one M device each).
* Hand-written schematic: lclayout generates the layout from it.
.SUBCKT scarp_inv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
