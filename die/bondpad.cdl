* The platform's bond pad (bondpad_70x70, LEF CLASS COVER, pin pad): metal and passivation
* opening only, no device; write_cdl needs a subcircuit for every master it writes.
.SUBCKT bondpad_70x70 pad
.ENDS
