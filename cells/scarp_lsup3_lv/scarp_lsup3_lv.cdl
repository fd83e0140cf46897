* scarp_lsup3_lv: 0..VDD -> 0..VDDH (1.2 V -> 3.3 V) up-shifter in 1.2 V thin-oxide devices
* only, with VDD2 = 2*VDD. Hand-written schematic.
*
* Two cascaded, voltage-limited, cross-coupled shifters (the protected level shifter of the
* MB-JASS 2009 slides; our scarp_lsbias principle) make the gate levels of a stacked output:
*   G3 (VDD/VDD2) follows A:  stage 1, latch MPA/MPB from VDD2, low level finished at VDD
*                             by MNA/MNB; pulled down through a limiter MPL* (gate VDD, body
*                             on its source in a well of its own) and MNC* (gate VDD, source
*                             on the buffered input AD / AB: on only while that input is low).
*   H (VDD2/VDDH) is !A:      stage 2, the same circuit one domain up: latch MPH1/MPH2 from
*                             VDDH, MNH1/MNH2 finish the low level at VDD2, limiters MPL3/MPL4
*                             (gate VDD2), MNC3/MNC4 (gate VDD2, source G3B / G3, whose low
*                             level is VDD).
* Output X (0..VDDH): pull-down MN1 (gate AB) - MN2 (gate VDD) - MN3 (gate G3); pull-up
* MP1 (gate H) - MP2 (gate VDD2) - MP3 (gate G3). Every inner node of both stacks is held in
* either state, so each device sees at most VDD at DC:
*   X high: N1 = VDD (MPK1), N2 = G3 = VDD2 (MPK2), P1 = P2 = VDDH.
*   X low:  N1 = N2 = 0, P1 = VDD2 (MNK1, gate H = VDDH), P2 = G3 = VDD (MNK2, gate VDD2).
.SUBCKT scarp_lsup3_lv A X VDD VDD2 VDDH VSS
*.PININFO A:I X:O VDD:B VDD2:B VDDH:B VSS:B
* input buffers (VDD)
MNI1 AB A VSS VSS sg13_lv_nmos m=1 w=2.0u l=130n ng=2
MPI1 AB A VDD VDD sg13_lv_pmos m=1 w=3.2u l=130n ng=4
MNI2 AD AB VSS VSS sg13_lv_nmos m=1 w=3.0u l=130n ng=2
MPI2 AD AB VDD VDD sg13_lv_pmos m=1 w=4.8u l=130n ng=6
* stage 1: GND/VDD -> VDD/VDD2 (S1 = A, S1B = !A); MCA/MCB couple the input edges in
MPA S1 S1B VDD2 VDD2 sg13_lv_pmos m=1 w=500n l=130n ng=1
MPB S1B S1 VDD2 VDD2 sg13_lv_pmos m=1 w=500n l=130n ng=1
MNA S1 S1B VDD VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MNB S1B S1 VDD VSS sg13_lv_nmos m=1 w=300n l=500n ng=1
MPL1 S1 VDD Y1 S1 sg13_lv_pmos m=1 w=2.4u l=130n ng=3
MNC1 Y1 VDD AD VSS sg13_lv_nmos m=1 w=2.0u l=130n ng=2
MPL2 S1B VDD Y2 S1B sg13_lv_pmos m=1 w=2.4u l=130n ng=3
MNC2 Y2 VDD AB VSS sg13_lv_nmos m=1 w=2.0u l=130n ng=2
MCA AD S1 AD VSS sg13_lv_nmos m=1 w=4.5u l=1.0u ng=3
MCB AB S1B AB VSS sg13_lv_nmos m=1 w=4.5u l=1.0u ng=3
* buffers between VDD and VDD2: G3 = S1, G3B = !S1
MNG1 G3 S1B VDD VSS sg13_lv_nmos m=1 w=3.0u l=130n ng=2
MPG1 G3 S1B VDD2 VDD2 sg13_lv_pmos m=1 w=4.8u l=130n ng=6
MNG2 G3B S1 VDD VSS sg13_lv_nmos m=1 w=3.0u l=130n ng=2
MPG2 G3B S1 VDD2 VDD2 sg13_lv_pmos m=1 w=4.8u l=130n ng=6
* stage 2: VDD/VDD2 -> VDD2/VDDH (H = !A, HB = A); MCC/MCD couple the G3B/G3 edges in
MPH1 H HB VDDH VDDH sg13_lv_pmos m=1 w=300n l=130n ng=1
MPH2 HB H VDDH VDDH sg13_lv_pmos m=1 w=300n l=130n ng=1
MNH1 H HB VDD2 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MNH2 HB H VDD2 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MPL3 H VDD2 Y3 H sg13_lv_pmos m=1 w=4.0u l=130n ng=5
MNC3 Y3 VDD2 G3B VSS sg13_lv_nmos m=1 w=2.0u l=130n ng=2
MPL4 HB VDD2 Y4 HB sg13_lv_pmos m=1 w=4.0u l=130n ng=5
MNC4 Y4 VDD2 G3 VSS sg13_lv_nmos m=1 w=2.0u l=130n ng=2
MCC G3B H G3B VSS sg13_lv_nmos m=1 w=4.5u l=1.0u ng=3
MCD G3 HB G3 VSS sg13_lv_nmos m=1 w=4.5u l=1.0u ng=3
* stacked output
MN1 N1 AB VSS VSS sg13_lv_nmos m=1 w=3.0u l=130.00n ng=2
MPK1 N1 AB VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN2 N2 VDD N1 VSS sg13_lv_nmos m=1 w=3.0u l=130.00n ng=2
MN3 X G3 N2 VSS sg13_lv_nmos m=1 w=3.0u l=130.00n ng=2
MPK2 N2 VDD G3 G3 sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP1 P1 H VDDH VDDH sg13_lv_pmos m=1 w=6.0u l=130.00n ng=8
MNK1 P1 H VDD2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP2 P2 VDD2 P1 P1 sg13_lv_pmos m=1 w=6.0u l=130.00n ng=8
MNK2 P2 VDD2 G3 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP3 X G3 P2 P2 sg13_lv_pmos m=1 w=6.0u l=130.00n ng=8
.ENDS
