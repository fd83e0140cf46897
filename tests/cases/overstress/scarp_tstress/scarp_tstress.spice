* hand-written: inverter on VDD plus a cascode pair from VHI (gate VDD) onto node M
.subckt scarp_tstress A Y VDD VHI VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 VHI VDD M VSS sg13_lv_nmos w=0.5u l=0.13u
X3 M Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
