* Our bond pad (scarp_bondpad from scarpshift.die.bondpad, LEF CLASS COVER, pin pad):
* TopMetal2 and the passivation opening only, no device; write_cdl needs a subcircuit for
* every master it writes.
.SUBCKT scarp_bondpad pad
.ENDS
