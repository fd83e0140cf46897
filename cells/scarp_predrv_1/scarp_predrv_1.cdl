* scarp_predrv_1: single-height tri-state pre-driver pair: PU_N drives the output pMOS gate, PD the output nMOS gate; with OE = 0 both output devices are off (PU_N = 1, PD = 0).
* Hand-written schematic: lclayout generates the layout from it.
.SUBCKT scarp_predrv_1 A OE PU_N PD VDD VSS
*.PININFO A:I OE:I PU_N:O PD:O VDD:B VSS:B
MP0 OE_N OE VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN0 OE_N OE VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 PU_N A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 PU_N OE VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 PU_N A N1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 N1 OE VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 PD A P1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 P1 OE_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 PD A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 PD OE_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
