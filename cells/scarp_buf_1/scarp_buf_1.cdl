* scarp_buf_1: single-height thin-oxide buffer, drive 1 (small first stage, drive-1 output stage).
* Hand-written schematic: lclayout generates the layout from it.
.SUBCKT scarp_buf_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP0 XN A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN0 XN A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 X XN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 X XN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
