# Input current: scarp_rxtol3

Magic-extracted netlist. The pad is held at the opposite level by a 50 ohm driver while the supplies ramp up, then the driver is switched off and the pad is left to a pull resistor alone (to 0 and to the I/O supply at the corner). Pass: the pad ends within the stated share of the I/O supply of the pulled level and at most the stated current flows through the pull, at the end of the transient and at the DC point reached from it. Current: positive = the cell sources it into its pad.

Regenerate: `scarp inputcurrent scarp_rxtol3`.

| corner | pin | pulled to | through | bus cap | pad end / DC (V) | current into pad end / DC (uA) | result |
|---|---|---:|---:|---:|---|---|---|
| tt | PAD | 0 V | 10 kohm | 0 pF | 0.000 / 0.000 | 0.004 / 0.004 | PASS |
| tt | PAD | 0 V | 10 kohm | 10 pF | 0.000 / 0.000 | 0.023 / 0.004 | PASS |
| tt | PAD | 0 V | 1 kohm | 0 pF | 0.000 / 0.000 | 0.004 / 0.004 | PASS |
| tt | PAD | 0 V | 1 kohm | 10 pF | 0.000 / 0.000 | 0.180 / 0.004 | PASS |
| tt | PAD | 3.3 V | 10 kohm | 0 pF | 3.300 / 3.300 | -0.001 / -0.000 | PASS |
| tt | PAD | 3.3 V | 10 kohm | 10 pF | 3.300 / 3.300 | -0.017 / -0.000 | PASS |
| tt | PAD | 3.3 V | 1 kohm | 0 pF | 3.300 / 3.300 | -0.001 / -0.000 | PASS |
| tt | PAD | 3.3 V | 1 kohm | 10 pF | 3.300 / 3.300 | -0.159 / -0.000 | PASS |
| ss | PAD | 0 V | 10 kohm | 0 pF | 0.000 / 0.000 | 0.004 / 0.004 | PASS |
| ss | PAD | 0 V | 10 kohm | 10 pF | 0.000 / 0.000 | 0.021 / 0.004 | PASS |
| ss | PAD | 0 V | 1 kohm | 0 pF | 0.000 / 0.000 | 0.004 / 0.004 | PASS |
| ss | PAD | 0 V | 1 kohm | 10 pF | 0.000 / 0.000 | 0.164 / 0.004 | PASS |
| ss | PAD | 3 V | 10 kohm | 0 pF | 3.000 / 3.000 | -0.001 / -0.000 | PASS |
| ss | PAD | 3 V | 10 kohm | 10 pF | 3.000 / 3.000 | -0.015 / -0.000 | PASS |
| ss | PAD | 3 V | 1 kohm | 0 pF | 3.000 / 3.000 | -0.001 / -0.000 | PASS |
| ss | PAD | 3 V | 1 kohm | 10 pF | 3.000 / 3.000 | -0.145 / -0.000 | PASS |
