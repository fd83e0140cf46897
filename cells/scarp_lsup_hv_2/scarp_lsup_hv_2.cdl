* scarp_lsup_hv_2: 1.2 V -> 3.3 V up-shifter, thick-oxide, drive 2. Hand-written schematic.
* Core as scarp_lsup_hv_1: MNA (gate A) pulls P, MNB (gate VDD, source A) pulls Q while A
* is low, cross-coupled hv pMOS MPA/MPB on VDDH; hv inverter MNO/MPO (2x) from P drives X.
.SUBCKT scarp_lsup_hv_2 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MNB Q VDD A VSS sg13_hv_nmos m=1 w=3.0u l=450.00n ng=2
MNA P A VSS VSS sg13_hv_nmos m=1 w=3.0u l=450.00n ng=2
MPA P Q VDDH VDDH sg13_hv_pmos m=1 w=300.0n l=450.00n ng=1
MPB Q P VDDH VDDH sg13_hv_pmos m=1 w=300.0n l=450.00n ng=1
MPO X P VDDH VDDH sg13_hv_pmos m=1 w=2.0u l=450.00n ng=4
MNO X P VSS VSS sg13_hv_nmos m=1 w=2.0u l=450.00n ng=2
.ENDS
