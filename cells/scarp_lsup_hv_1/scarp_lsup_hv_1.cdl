* scarp_lsup_hv_1: 1.2 V -> 3.3 V up-shifter, thick-oxide. Hand-written schematic.
* MNB has its gate on VDD and its source on A: it pulls Q low only while A is low.
.SUBCKT scarp_lsup_hv_1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MNA P A VSS VSS sg13_hv_nmos m=1 w=4.38u l=450.00n ng=2
MNB Q VDD A VSS sg13_hv_nmos m=1 w=4.38u l=450.00n ng=2
MPA P Q VDDH VDDH sg13_hv_pmos m=1 w=600.0n l=450.00n ng=1
MPB Q P VDDH VDDH sg13_hv_pmos m=1 w=300.0n l=450.00n ng=1
MNO X P VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MPO X P VDDH VDDH sg13_hv_pmos m=1 w=600.0n l=450.00n ng=1
.ENDS
