* scarp_lsdn_hv_1: 3.3 V -> 1.2 V down-shifter. Hand-written schematic.
* A (0..VDDH) drives only thick-oxide gates: an hv inverter on VDD (MNH/MPH) makes AN,
* a thin-oxide inverter (MNO/MPO) drives X. The cell needs no VDDH: A's high level only
* turns MPH off harder (gate 3.3 V over a 1.2 V source is within the hv limits).
.SUBCKT scarp_lsdn_hv_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MNH AN A VSS VSS sg13_hv_nmos m=1 w=500.0n l=450.00n ng=1
MPH AN A VDD VDD sg13_hv_pmos m=1 w=2.5u l=450.00n ng=5
MNO X AN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPO X AN VDD VDD sg13_lv_pmos m=1 w=1.5u l=130.00n ng=2
.ENDS
