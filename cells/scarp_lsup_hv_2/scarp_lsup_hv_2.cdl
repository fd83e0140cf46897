* scarp_lsup_hv_2: 1.2 V -> 3.3 V up-shifter, thick-oxide, drive 2. Hand-written schematic.
* Core as scarp_lsup_hv_1: MNA (gate A) pulls P, MNB (gate VDD, source A) pulls Q while A
* is low, cross-coupled hv pMOS MPA/MPB on VDDH; hv inverter MNO/MPO from P drives X.
* Sized for 20 fF: MNA/MNB, MPA/MPB twice scarp_lsup_hv_1's, the output stage larger.
.SUBCKT scarp_lsup_hv_2 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MNB Q VDD A VSS sg13_hv_nmos m=1 w=8.76u l=450.00n ng=4
MNA P A VSS VSS sg13_hv_nmos m=1 w=8.76u l=450.00n ng=4
MPA P Q VDDH VDDH sg13_hv_pmos m=1 w=1.2u l=450.00n ng=2
MPB Q P VDDH VDDH sg13_hv_pmos m=1 w=600.0n l=450.00n ng=1
MPO X P VDDH VDDH sg13_hv_pmos m=1 w=1.6u l=450.00n ng=2
MNO X P VSS VSS sg13_hv_nmos m=1 w=2.19u l=450.00n ng=1
.ENDS
