# Receiver benchmark: scarp_rxtol3

Regenerate: `make bench` (runs `scarp bench scarp_rxtol3`). Magic-extracted netlist with parasitic caps; pad driven 0-3.3 V through 50 ohm, edges T/10 (at most 100 ps); DIN loaded with 10 fF; VDD2 = 2 VDD.

| corner | max square-wave rate (DIN 10-90 % in each half period) | PAD->DIN rise (ns) | PAD->DIN fall (ns) |
|---|---:|---:|---:|
| tt | 1.27 GHz | 0.394 | 0.314 |
| ss | 0.66 GHz | 0.756 | 0.464 |

Static supply current at DC, tt (from the overstress modes):

| mode | VDD (uA) | VDD2 (uA) | PAD (uA) |
|---|---:|---:|---:|
| receive_low | 0.079 | 0.008 | 0.0005 |
| receive_high | 0.078 | 0.008 | 0.0000 |
| pad_0_ramped | 0.079 | 0.008 | 0.0005 |
| pad_3v3_ramped | 0.078 | 0.008 | 0.0000 |

## Beside the kit and the paper

| | rate | delay rise / fall (ns) | static (core) | area |
|---|---|---|---|---|
| scarp_rxtol3 (ours, extracted, tt) | 1.27 GHz | 0.394 / 0.314 | 0.094 uW worst mode | 126.24 x 7.56 = 954.4 um^2 (cell only, no pad) |
| sg13g2_IOPadIn (kit typ Liberty, slew 0.12 ns, load 0.024 pF; LEF) | - | 0.083 / 0.450 | 257.601 pW (Liberty leakage, vdd) | 80 x 180 = 14400 um^2 (with pad and ESD) |
| Ker & Chen 0.13 um, 1/3 V (paper, context only) | 133 MHz | - | - | ~70 x 150 um (active) |

Goal: at least 1 GHz at tt: met (1.27 GHz).
