* hand-written inverter in Magic's extracted style (X devices), for the logic-check tests
.subckt scarp_tinv A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
