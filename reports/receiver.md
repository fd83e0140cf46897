# Receiver benchmark: scarp_rxtol3

Regenerate: `make bench` (runs `scarp bench scarp_rxtol3`; 174 s on 8 cores). Magic-extracted netlist with parasitic caps; pad driven 0-3.3 V through 50 ohm at every corner, edges T/10 (at most 100 ps); DIN loaded with 10 fF; VDD2 = 2 VDD (the corner's core supply).

The rate a user may rely on: the highest square-wave rate at which, in every judged half period (periods 4-6), all three hold: DIN completes its 10-90 % swing; G2 ends the half period within 10 % of its target (VDD2 pad high, VDD pad low); and no device of the blocking stack is above 1.2 V (|Vgs|, |Vgd|, |Vds|, 1 mV resolution) for more than 20 % of the half period. DIN read two ways: windows shifted by the PAD->DIN delay (fixed latency) and unshifted (same half period). The blocking stack: every device with a terminal on N2, N2X, PAD (61 extracted devices). 'limited by': the condition that failed just above the rate found.

| corner | pad cap | rate, fixed latency | rate, same half period | limited by (latency / same) | PAD->DIN rise (ns) | PAD->DIN fall (ns) |
|---|---:|---:|---:|---|---:|---:|
| tt | 0 pF | 0.79 GHz | 0.79 GHz | stress X33(PAD,G2,N2) vds / stress X33(PAD,G2,N2) vds | 0.132 | 0.378 |
| tt | 1 pF | 0.74 GHz | 0.74 GHz | stress X84(VDD2,G2B,N2X) vgd / stress X84(VDD2,G2B,N2X) vgd | 0.145 | 0.430 |
| ss | 0 pF | 0.38 GHz | 0.38 GHz | stress X33(PAD,G2,N2) vds / stress X33(PAD,G2,N2) vds | 0.213 | 0.806 |
| ff | 0 pF | 0.00 GHz | 0.00 GHz | stress X0(VDD,N2,G2) vgd / stress X0(VDD,N2,G2) vgd | 0.080 | 0.253 |

Static supply current at DC, tt (from the overstress modes):

| mode | VDD (uA) | VDD2 (uA) | PAD (uA) |
|---|---:|---:|---:|
| receive_low | 0.004 | 0.001 | 0.0038 |
| receive_high | 0.002 | 0.003 | 0.0005 |
| receive_high_3v3 | 0.002 | 0.003 | 0.0005 |
| pad_0_ramped | 0.004 | 0.001 | 0.0038 |
| pad_3v3_ramped | 0.002 | 0.003 | 0.0005 |

## Beside the kit and the paper

| | rate | delay rise / fall (ns) | static (core) | area |
|---|---|---|---|---|
| scarp_rxtol3 (ours, extracted, tt) | 0.79 GHz (protected) | 0.132 / 0.378 | 0.005 uW worst mode | 122.88 x 7.56 = 929.0 um^2 (cell only, no pad) |
| sg13g2_IOPadIn (kit typ Liberty, slew 0.12 ns, load 0.024 pF; LEF) | - | 0.083 / 0.450 | 257.601 pW (Liberty leakage, vdd) | 80 x 180 = 14400 um^2 (with pad and ESD) |
| Ker & Chen 0.13 um, 1/3 V (paper, context only) | 133 MHz | - | - | ~70 x 150 um (active) |

## Goals

- tt: at least 1 GHz with every condition met (both readings, no pad cap): NOT met (0.79 / 0.79 GHz).
- ss: at least 0.5 GHz with every condition met (both readings, no pad cap): NOT met (0.38 / 0.38 GHz).
- ff: the core supply is 1.32 V, above the 1.2 V thin-oxide limit, so devices held across VDD are above it at DC and the protection condition is judged against a limit the corner's own supply exceeds.
