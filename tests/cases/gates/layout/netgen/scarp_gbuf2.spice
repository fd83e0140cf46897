* planted extraction: the schematic's two levels
.subckt ginv A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt scarp_gbuf2 A X VDD VSS
X1 A N VDD VSS ginv
X2 N X VDD VSS ginv
.ends
