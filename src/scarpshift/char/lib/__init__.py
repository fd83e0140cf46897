"""Liberty characterisation of the library, split as OpenRAM's characterizer is:

- ``corners``  the table of Liberty corners (one entry each) and the rails' voltages
- ``model``    what a cell is for Liberty, derived from cell.yaml, its Verilog and its netlist
- ``stimuli``  one ngspice deck per (cell, corner, arc): every table point an instance
- ``simulate`` runs the decks, cells side by side (nproc), many points per ngspice run
- ``measure``  turns the deck's RESULT lines into tables (delay, transition, energy, ...)
- ``write``    the Liberty text
- ``check``    reads what we wrote (liberty-parser) and re-simulates arcs against it
"""
