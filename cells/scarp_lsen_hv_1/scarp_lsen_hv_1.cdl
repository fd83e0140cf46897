* scarp_lsen_hv_1: enable up-shifter 1.2 V -> 3.3 V, thick-oxide. Hand-written schematic.
* A is in the 1.2 V domain, EN in the always-on 3.3 V domain. X = A & EN.
* Shifter core as scarp_lsup_hv_1: MNA (gate A) pulls P, MNB (gate VDD, source A) pulls Q
* while A is low, cross-coupled hv pMOS MPA/MPB on VDDH, hv inverter MNO/MPO from P to X.
* Enable: MNEN (gate EN) in series with MNA and MPEN (gate EN) from VDDH to P. With EN low
* P is held at VDDH and cannot be pulled down, so X = 0 whatever A, VDD or the latch do:
* X stays low while the 1.2 V domain is off (A and VDD at 0 V), with no static path.
.SUBCKT scarp_lsen_hv_1 A EN X VDD VDDH VSS
*.PININFO A:I EN:I X:O VDD:B VDDH:B VSS:B
MNB Q VDD A VSS sg13_hv_nmos m=1 w=3.0u l=450.00n ng=2
MNA P A N1 VSS sg13_hv_nmos m=1 w=3.0u l=450.00n ng=2
MNEN N1 EN VSS VSS sg13_hv_nmos m=1 w=3.0u l=450.00n ng=2
MPA P Q VDDH VDDH sg13_hv_pmos m=1 w=300.0n l=450.00n ng=1
MPB Q P VDDH VDDH sg13_hv_pmos m=1 w=300.0n l=450.00n ng=1
MPEN P EN VDDH VDDH sg13_hv_pmos m=1 w=500.0n l=450.00n ng=1
MPO X P VDDH VDDH sg13_hv_pmos m=1 w=1.0u l=450.00n ng=2
MNO X P VSS VSS sg13_hv_nmos m=1 w=1.0u l=450.00n ng=1
.ENDS
