* scarp_fill_4: double-height filler, no devices. Hand-written schematic.
.SUBCKT scarp_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
