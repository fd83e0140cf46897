# Input current: scarp_rxtol3

Magic-extracted netlist. The pad is held at the opposite level by a 50 ohm driver while the supplies ramp up, then the driver is switched off and the pad is left to a pull resistor alone (to 0 and to the I/O supply at the corner). Pass: the pad ends within the stated share of the I/O supply of the pulled level and at most the stated current flows through the pull, at the end of the transient and at the DC point reached from it. Current: positive = the cell sources it into its pad.

Regenerate: `scarp inputcurrent scarp_rxtol3`.

| corner | pin | pulled to | through | pad end / DC (V) | current into pad end / DC (uA) | result |
|---|---|---:|---:|---|---|---|
| tt | PAD | 0 V | 10 kohm | 0.000 / 0.000 | 0.004 / 0.004 | PASS |
| tt | PAD | 0 V | 1 kohm | 0.000 / 0.000 | 0.004 / 0.004 | PASS |
| tt | PAD | 3.3 V | 10 kohm | 3.300 / 3.300 | -0.002 / -0.001 | PASS |
| tt | PAD | 3.3 V | 1 kohm | 3.300 / 3.300 | -0.003 / -0.001 | PASS |
| ss | PAD | 0 V | 10 kohm | 0.000 / 0.000 | 0.004 / 0.004 | PASS |
| ss | PAD | 0 V | 1 kohm | 0.000 / 0.000 | 0.004 / 0.004 | PASS |
| ss | PAD | 3 V | 10 kohm | 3.000 / 3.000 | -0.003 / -0.000 | PASS |
| ss | PAD | 3 V | 1 kohm | 3.000 / 3.000 | -0.003 / -0.000 | PASS |
