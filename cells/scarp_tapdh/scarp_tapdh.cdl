* scarp_tapdh: double-height well/substrate tap, no devices. Hand-written schematic.
.SUBCKT scarp_tapdh VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
