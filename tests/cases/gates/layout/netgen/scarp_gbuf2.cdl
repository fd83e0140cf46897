* planted two-level schematic: a buffer of two inverters
.SUBCKT ginv A Y VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
.SUBCKT scarp_gbuf2 A X VDD VSS
X1 A N VDD VSS ginv
X2 N X VDD VSS ginv
.ENDS
