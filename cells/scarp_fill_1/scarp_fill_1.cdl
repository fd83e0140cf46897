* scarp_fill_1: double-height filler, no devices. Hand-written schematic.
.SUBCKT scarp_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
