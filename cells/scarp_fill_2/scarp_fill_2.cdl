* scarp_fill_2: double-height filler, no devices. Hand-written schematic.
.SUBCKT scarp_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
