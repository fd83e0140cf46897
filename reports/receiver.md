# Receiver benchmark: scarp_rxtol3

Regenerate: `make bench` (runs `scarp bench scarp_rxtol3`; 61 s on 6 cores). Magic-extracted netlist with parasitic caps; pad driven 0-3.3 V through 50 ohm at every corner, edges T/10 (at most 100 ps); DIN loaded with 10 fF; VDD2 = 2 VDD (the corner's core supply).

The rate a user may rely on: the highest square-wave rate at which, in every judged half period (periods 4-6), all three hold: DIN completes its 10-90 % swing; G2 ends the half period within 10 % of its target (VDD2 pad high, VDD pad low); and no device of the blocking stack is above 1.2 V for more than 20 % of the half period, counting the time any of its |Vgs|, |Vgd|, |Vds| is above it (1 mV resolution; 'limited by' gives each one's share and the union's). DIN read two ways: windows shifted by the PAD->DIN delay (fixed latency) and unshifted (same half period). The blocking stack: every device with a terminal on N2, N2X, PAD (84 extracted devices). 'limited by': the condition that failed just above the rate found.

| corner | pad cap | rate, fixed latency | rate, same half period | limited by (latency / same) | PAD->DIN rise (ns) | PAD->DIN fall (ns) |
|---|---:|---:|---:|---|---:|---:|
| tt | 0 pF | 0.55 GHz | 0.55 GHz | stress X12(N2X,G2B,VDD2) vgs 11.1 %, vgd 9.5 %: any 20.6 % / stress X12(N2X,G2B,VDD2) vgs 11.1 %, vgd 9.5 %: any 20.6 % | 0.112 | 0.198 |
| tt | 1 pF | 0.33 GHz | 0.33 GHz | stress X12(N2X,G2B,VDD2) vgs 9.9 %, vgd 7.9 %, vds 5.7 %: any 21.4 % / stress X12(N2X,G2B,VDD2) vgs 9.9 %, vgd 7.9 %, vds 5.7 %: any 21.4 % | 0.135 | 0.250 |
| ss | 0 pF | 1.05 GHz | 1.05 GHz | stress X14(N2,G2,PAD) vds 20.5 %: any 20.5 % / stress X14(N2,G2,PAD) vds 20.5 %: any 20.5 % | 0.173 | 0.307 |
| ff | 0 pF | 0.00 GHz | 0.00 GHz | stress X1(N1,VDD,N2) vgs 92.7 %, vgd 0.7 %, vds 93.0 %: any 93.7 % / stress X1(N1,VDD,N2) vgs 92.7 %, vgd 0.7 %, vds 93.0 %: any 93.7 % | 0.081 | 0.138 |

Static supply current at DC, tt (from the overstress modes):

| mode | VDD (uA) | VDD2 (uA) | PAD (uA) |
|---|---:|---:|---:|
| receive_low | 0.003 | 0.001 | 0.0037 |
| receive_high | 0.001 | 0.001 | 0.0003 |
| receive_high_3v3 | 0.001 | 0.001 | 0.0003 |
| receive_high_slow | 0.001 | 0.001 | 0.0003 |
| receive_low_slow | 0.003 | 0.001 | 0.0037 |
| pad_0_ramped | 0.003 | 0.001 | 0.0037 |
| pad_3v3_ramped | 0.001 | 0.001 | 0.0003 |

The pad left to a pull resistor, no other driver (`scarp inputcurrent`; the receiver must not drive its pad; it starts from the opposite state):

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

## Beside the kit and the paper

| | rate | delay rise / fall (ns) | static (core) | area |
|---|---|---|---|---|
| scarp_rxtol3 (ours, extracted, tt) | 0.55 GHz (protected) | 0.112 / 0.198 | 0.004 uW worst mode | 53.28 x 7.56 = 402.8 um^2 (cell only, no pad) |
| sg13g2_IOPadIn (kit typ Liberty, slew 0.12 ns, load 0.024 pF; LEF) | - | 0.083 / 0.450 | 257.601 pW (Liberty leakage, vdd) | 80 x 180 = 14400 um^2 (with pad and ESD) |
| Ker & Chen 0.13 um, 1/3 V (paper, context only) | 133 MHz | - | - | ~70 x 150 um (active) |

## Goals

- tt: at least 1 GHz with every condition met (both readings, no pad cap): NOT met (0.55 / 0.55 GHz).
- ss: at least 0.5 GHz with every condition met (both readings, no pad cap): met (1.05 / 1.05 GHz).
- ff: the core supply is 1.32 V, above the 1.2 V thin-oxide limit, so devices held across VDD are above it at DC and the protection condition is judged against a limit the corner's own supply exceeds.
