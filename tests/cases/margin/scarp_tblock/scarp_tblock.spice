* hand-written: blocking nMOS from the pad (gate VDD) onto M, M held by an off nMOS
.subckt scarp_tblock PAD VDD VSS
X0 PAD VDD M VSS sg13_lv_nmos w=1u l=0.13u
X1 M VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
