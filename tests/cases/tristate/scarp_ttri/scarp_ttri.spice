* hand-written tri-state buffer: PAD = OE ? A : z, DIN = PAD (two inverters)
.subckt scarp_ttri OE A PAD DIN VDD VSS
X0 OEB OE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 OEB OE VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 PUN A XU VSS sg13_lv_nmos w=1u l=0.13u
X3 XU OE VSS VSS sg13_lv_nmos w=1u l=0.13u
X4 PUN A VDD VDD sg13_lv_pmos w=1u l=0.13u
X5 PUN OE VDD VDD sg13_lv_pmos w=1u l=0.13u
X6 PD A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X7 PD OEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X8 YD A VDD VDD sg13_lv_pmos w=2u l=0.13u
X9 PD OEB YD VDD sg13_lv_pmos w=2u l=0.13u
X10 PAD PUN VDD VDD sg13_lv_pmos w=4u l=0.13u
X11 PAD PD VSS VSS sg13_lv_nmos w=2u l=0.13u
X12 PADB PAD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X13 PADB PAD VDD VDD sg13_lv_pmos w=1u l=0.13u
X14 DIN PADB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X15 DIN PADB VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
