* scarp_nand2_1: single-height thin-oxide 2-input NAND, drive 1.
* Hand-written schematic: lclayout generates the layout from it.
.SUBCKT scarp_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A N1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 N1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
