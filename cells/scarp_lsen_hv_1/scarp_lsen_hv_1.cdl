* scarp_lsen_hv_1: enable up-shifter 1.2 V -> 3.3 V, thick-oxide. Hand-written schematic.
* A is in the 1.2 V domain, EN in the always-on 3.3 V domain. X = A & EN.
* Shifter core as scarp_lsup_hv_1: MNA (gate A) pulls P, MNB (gate VDD, source A) pulls Q
* while A is low, cross-coupled hv pMOS MPA/MPB on VDDH. X = NOR(P, ENB), ENB = !EN:
* with EN low, MN2 (gate ENB) holds X at VSS and MP2 cuts the pull-up, whatever the
* latch holds, so X stays low while the 1.2 V domain is off (A and VDD at 0 V).
.SUBCKT scarp_lsen_hv_1 A EN X VDD VDDH VSS
*.PININFO A:I EN:I X:O VDD:B VDDH:B VSS:B
MNB Q VDD A VSS sg13_hv_nmos m=1 w=2.2u l=450.00n ng=2
MNA P A VSS VSS sg13_hv_nmos m=1 w=2.2u l=450.00n ng=2
MPA P Q VDDH VDDH sg13_hv_pmos m=1 w=300.0n l=450.00n ng=1
MPB Q P VDDH VDDH sg13_hv_pmos m=1 w=300.0n l=450.00n ng=1
MPE ENB EN VDDH VDDH sg13_hv_pmos m=1 w=500.0n l=450.00n ng=1
MP2 Y ENB VDDH VDDH sg13_hv_pmos m=1 w=1.0u l=450.00n ng=2
MP1 X P Y VDDH sg13_hv_pmos m=1 w=1.0u l=450.00n ng=2
MNE ENB EN VSS VSS sg13_hv_nmos m=1 w=500.0n l=450.00n ng=1
MN1 X P VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
MN2 X ENB VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
.ENDS
