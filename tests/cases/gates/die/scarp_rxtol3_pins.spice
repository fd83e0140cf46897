* origin: written for scarp-shift (issue 34): scarp_rxtol3's pins as its extracted netlist
* (build/pex/scarp_rxtol3.spice) has them, for die.measure.rx_deck in tests/gates_die.py; the
* planted simulator never reads the body
.subckt scarp_rxtol3 VSS VDD PAD DIN VDD2
.ends
