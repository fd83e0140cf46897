* scarp_nor2_1: single-height thin-oxide 2-input NOR, drive 1.
* Hand-written schematic: lclayout generates the layout from it.
.SUBCKT scarp_nor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A P1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 P1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
