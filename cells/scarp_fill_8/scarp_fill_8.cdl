* scarp_fill_8: double-height filler, no devices. Hand-written schematic.
.SUBCKT scarp_fill_8 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
