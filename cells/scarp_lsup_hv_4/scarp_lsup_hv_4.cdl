* scarp_lsup_hv_4: 1.2 V -> 3.3 V up-shifter, thick-oxide, drive 4. Hand-written schematic.
* Core as scarp_lsup_hv_1: MNA (gate A) pulls P, MNB (gate VDD, source A) pulls Q while A
* is low, cross-coupled hv pMOS MPA/MPB on VDDH; hv inverter MNO/MPO from P drives X.
* Sized for 40 fF (MNA four times scarp_lsup_hv_1's, MNB three times, MPA/MPB in its ratio).
.SUBCKT scarp_lsup_hv_4 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MNB Q VDD A VSS sg13_hv_nmos m=1 w=13.14u l=450.00n ng=6
MNA P A VSS VSS sg13_hv_nmos m=1 w=17.52u l=450.00n ng=8
MPA P Q VDDH VDDH sg13_hv_pmos m=1 w=2.2u l=450.00n ng=4
MPB Q P VDDH VDDH sg13_hv_pmos m=1 w=550.0n l=450.00n ng=1
MPO X P VDDH VDDH sg13_hv_pmos m=1 w=3.6u l=450.00n ng=4
MNO X P VSS VSS sg13_hv_nmos m=1 w=4.38u l=450.00n ng=2
.ENDS
