* planted extraction: ginv holds only the nmos, the pmos sit at the top level; flattened it is the schematic
.subckt ginv A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt scarp_gbuf2 A X VDD VSS
X1 A N VDD VSS ginv
XP1 N A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 N X VDD VSS ginv
XP2 X N VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
