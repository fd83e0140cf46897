* scarp_lsup3_lv: 0..VDD -> 0..VDDH (1.2 V -> 3.3 V) up-shifter in 1.2 V thin-oxide devices
* only, with VDD2 = 2*VDD. Hand-written schematic.
*
* Two cascaded, voltage-limited, cross-coupled shifters (the protected level shifter of the
* MB-JASS 2009 slides; our scarp_lsbias principle) make the gate levels of a stacked output:
*   stage 1 (VDD/VDD2): latch MPA/MPB from VDD2 (well at VDD2); each side pulled down through
*     a limiter MPL* (gate VDD, body on its source in a well of its own, stops near
*     VDD+|Vtp|) and MNC* (gate VDD, source on the buffered input AD / AB, so on only while
*     that input is low). The limiter alone leaves the low side at VDD+|Vtp|, next to the
*     latch's trip point (slow, and a supply ramp could leave it undecided), so a finisher
*     MPF1/MPF2 (pMOS, gate on the limiter's drain Y*, body on its source) takes the low
*     side to VDD: its gate is at 0 while that side pulls down and follows the high side
*     (Y = S) otherwise, 1.2 V across at most at DC. MNA/MNB (gate on the other side)
*     finish to VDD as well. MOS capacitors MCA/MCB (gate over the input node, always
*     1.2 V across) couple the input edges in. S1 follows A.
*   buffers between VDD and VDD2: G3 = S1, G3B = !S1 (MNG*/MPG*), with a cross-coupled
*     nMOS pair MNX1/MNX2 to VDD.
*   stage 2 (VDD2/VDDH): the same one domain up: latch MPH1/MPH2 from VDDH, MNH1/MNH2 finish
*     at VDD2, limiters MPL3/MPL4 (gate VDD2) and finishers MPF3/MPF4 (gate Y3/Y4), MNC3/MNC4
*     (gate VDD2, sources on the stage-1 nodes S1B / S1, whose low level is VDD and which
*     the stage-1 finishers hold there); MCC/MCD couple the G3B / G3 edges into H / HB.
*     H = !A.
* Output X (0..VDDH): pull-down MN1 (gate AB) - MN2 (gate VDD) - MN3 (gate G3); pull-up
* MP1 (gate H) - MP2 (gate VDD2) - MP3 (gate G3). Every inner node of both stacks is held in
* either state, so each device sees at most VDD at DC:
*   X high: N1 = VDD (MPK1), N2 = G3 = VDD2 (MPK2), P1 = P2 = VDDH.
*   X low:  N1 = N2 = 0, P1 = VDD2 (MNK1, gate H = VDDH, and the finisher MPF5, gate Y4 = VDD),
*           P2 = G3 = VDD (MNK2, gate VDD2).
* nMOS bodies are the substrate (VSS); gate-to-body is not limited by this design (as in
* scarp_rxtol3): the gate oxide of an inverted or depleted device sees gate-to-channel.
.SUBCKT scarp_lsup3_lv A X VDD VDD2 VDDH VSS
*.PININFO A:I X:O VDD:B VDD2:B VDDH:B VSS:B
* input buffers (VDD)
MNI1 AB A VSS VSS sg13_lv_nmos m=1 w=4.5u l=130n ng=3
MPI1 AB A VDD VDD sg13_lv_pmos m=1 w=6.4u l=130n ng=8
MNI2 AD AB VSS VSS sg13_lv_nmos m=1 w=6.0u l=130n ng=4
MPI2 AD AB VDD VDD sg13_lv_pmos m=1 w=9.6u l=130n ng=12
* stage 1: GND/VDD -> VDD/VDD2 (S1 = A, S1B = !A); MCA/MCB couple the input edges in
MPA S1 S1B VDD2 VDD2 sg13_lv_pmos m=1 w=2.4u l=130n ng=3
MPB S1B S1 VDD2 VDD2 sg13_lv_pmos m=1 w=2.4u l=130n ng=3
MNA S1 S1B VDD VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MNB S1B S1 VDD VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MPL1 S1 VDD Y1 S1 sg13_lv_pmos m=1 w=2.4u l=130n ng=3
MNC1 Y1 VDD AD VSS sg13_lv_nmos m=1 w=2.0u l=130n ng=2
MPL2 S1B VDD Y2 S1B sg13_lv_pmos m=1 w=2.4u l=130n ng=3
MNC2 Y2 VDD AB VSS sg13_lv_nmos m=1 w=2.0u l=130n ng=2
MPF1 S1 Y1 VDD S1 sg13_lv_pmos m=1 w=1.0u l=130n ng=2
MPF2 S1B Y2 VDD S1B sg13_lv_pmos m=1 w=1.0u l=130n ng=2
MCA AD S1 AD VSS sg13_lv_nmos m=1 w=4.5u l=3.0u ng=3
MCB AB S1B AB VSS sg13_lv_nmos m=1 w=4.5u l=3.0u ng=3
* buffers between VDD and VDD2: G3 = S1, G3B = !S1
MNG1 G3 S1B VDD VSS sg13_lv_nmos m=1 w=4.5u l=130n ng=3
MPG1 G3 S1B VDD2 VDD2 sg13_lv_pmos m=1 w=7.2u l=130n ng=9
MNG2 G3B S1 VDD VSS sg13_lv_nmos m=1 w=4.5u l=130n ng=3
MNX1 G3 G3B VDD VSS sg13_lv_nmos m=1 w=0.75u l=130n ng=1
MNX2 G3B G3 VDD VSS sg13_lv_nmos m=1 w=0.75u l=130n ng=1
MPG2 G3B S1 VDD2 VDD2 sg13_lv_pmos m=1 w=7.2u l=130n ng=9
* stage 2: VDD/VDD2 -> VDD2/VDDH (H = !A, HB = A); MCC/MCD couple the G3B/G3 edges in
MPH1 H HB VDDH VDDH sg13_lv_pmos m=1 w=2.4u l=130n ng=3
MPH2 HB H VDDH VDDH sg13_lv_pmos m=1 w=2.4u l=130n ng=3
MNH1 H HB VDD2 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MNH2 HB H VDD2 VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MPL3 H VDD2 Y3 H sg13_lv_pmos m=1 w=4.0u l=130n ng=5
MNC3 Y3 VDD2 S1B VSS sg13_lv_nmos m=1 w=2.0u l=130n ng=2
MPL4 HB VDD2 Y4 HB sg13_lv_pmos m=1 w=4.0u l=130n ng=5
MNC4 Y4 VDD2 S1 VSS sg13_lv_nmos m=1 w=2.0u l=130n ng=2
MPF3 H Y3 VDD2 H sg13_lv_pmos m=1 w=1.0u l=130n ng=2
MPF4 HB Y4 VDD2 HB sg13_lv_pmos m=1 w=1.0u l=130n ng=2
MCC G3B H G3B VSS sg13_lv_nmos m=1 w=4.5u l=3.0u ng=3
MCD G3 HB G3 VSS sg13_lv_nmos m=1 w=4.5u l=3.0u ng=3
* stacked output
MN1 N1 AB VSS VSS sg13_lv_nmos m=1 w=3.0u l=130.00n ng=2
MPK1 N1 AB VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN2 N2 VDD N1 VSS sg13_lv_nmos m=1 w=3.0u l=130.00n ng=2
MN3 X G3 N2 VSS sg13_lv_nmos m=1 w=3.0u l=130.00n ng=2
MPK2 N2 VDD G3 G3 sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP1 P1 H VDDH VDDH sg13_lv_pmos m=1 w=8.8u l=130.00n ng=11
MNK1 P1 H VDD2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP2 P2 VDD2 P1 P1 sg13_lv_pmos m=1 w=8.8u l=130.00n ng=11
MNK2 P2 VDD2 G3 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPF5 P1 Y4 VDD2 P1 sg13_lv_pmos m=1 w=0.5u l=130n ng=1
MP3 X G3 P2 P2 sg13_lv_pmos m=1 w=8.8u l=130.00n ng=11
.ENDS
