* hand-written: a latch on VDD set only by coupling from A (C0), and a gate across Q and VHI
.subckt scarp_tlatch A VDD VHI VSS
X0 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u
C0 A Q 50f
R0 Q VSS 10meg
X4 VHI Q VHI VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
