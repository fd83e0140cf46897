# Transceiver benchmark: scarp_trxtol3

Regenerate: `make trxbench` (runs `scarp trxbench scarp_trxtol3`). Magic-extracted netlist with parasitic
caps; VDD2 = 2 VDD; cell only (no pad, no ESD): the kit's pad cells include both and swing 0..3.3 V
(iovdd), ours 0..VDD (1.2 V tt, 1.08 V ss). Cell 381.60 x 7.56 um = 2885 um^2.

## Transmit (OE high)

A driven with 50 ps edges; delay A->PAD at 50 %, PAD rise/fall 10-90 % (the kit Liberty's thresholds).

| corner | load | A->PAD rise delay (ns) | A->PAD fall delay (ns) | PAD rise 10-90 (ns) | PAD fall 90-10 (ns) |
|---|---:|---:|---:|---:|---:|
| tt | 5 pF | 0.843 | 0.424 | 1.624 | 0.498 |
| tt | 20 pF | 1.760 | 0.995 | 3.702 | 2.552 |
| ss | 5 pF | 1.468 | 0.658 | 2.841 | 0.756 |
| ss | 20 pF | 2.912 | 1.571 | 5.744 | 4.047 |

Kit, c2p->pad at the fastest input slew of the table, linear in load (20 pF extrapolated beyond the table's last load):

| kit cell | corner | load | delay rise / fall (ns) | transition rise / fall 10-90 (ns) | drive_current |
|---|---|---:|---|---|---:|
| sg13g2_IOPadOut4mA | tt | 5 pF | 3.219 / 3.046 | 4.683 / 4.318 | 4 mA |
| sg13g2_IOPadOut4mA | tt | 20 pF (extrapolated) | 9.700 / 9.455 | 18.174 / 16.804 | 4 mA |
| sg13g2_IOPadOut4mA | ss | 5 pF | 5.282 / 5.294 | 7.224 / 6.791 | 4 mA |
| sg13g2_IOPadOut4mA | ss | 20 pF (extrapolated) | 15.251 / 15.201 | 28.049 / 26.400 | 4 mA |
| sg13g2_IOPadInOut4mA | tt | 5 pF | 3.283 / 3.153 | 4.729 / 4.364 | 4 mA |
| sg13g2_IOPadInOut4mA | tt | 20 pF (extrapolated) | 9.766 / 9.574 | 18.202 / 16.905 | 4 mA |
| sg13g2_IOPadInOut4mA | ss | 5 pF | 5.375 / 5.441 | 7.285 / 6.865 | 4 mA |
| sg13g2_IOPadInOut4mA | ss | 20 pF (extrapolated) | 15.342 / 15.351 | 28.182 / 26.495 | 4 mA |

Highest toggle rate into 5 pF (PAD crosses 10 % and 90 % of VDD in every period, any latency; bisection):

| corner | rate |
|---|---:|
| tt | 290 MHz |
| ss | 169 MHz |

Goal: at least 250 MHz at tt: met (290 MHz).

Drive (DC, OE high): sink with A low and the pad held at 0.4 V; source with A high and the pad held at VDD - 0.4 V:

| corner | sink at 0.4 V (mA) | source at VDD-0.4 V (mA) |
|---|---:|---:|
| tt | 6.08 | 5.42 |
| ss | 3.51 | 3.57 |

Goal: at least 4 mA both ways at tt: met.

## Receive (OE and A low)

As `reports/receiver.md` (`char/rxbench.py`): pad square wave 0..I/O swing through 50 ohm, edges T/10 (at most 100 ps), DIN loaded with 10 fF. Two readings of the rate:

- fixed latency: DIN completes its 10-90 % swing within each half period shifted by the PAD->DIN delay measured at a slow rate;
- same half period: DIN completes it inside the half period of the pad edge that caused it (no shift).

| corner | pad swing | PAD->DIN rise (ns) | PAD->DIN fall (ns) | rate, fixed latency | rate, same half period | limited by (latency / same) |
|---|---:|---:|---:|---:|---:|---|
| tt | 3.3 V | 0.118 | 0.192 | 1.13 GHz | 1.13 GHz | stress XMNR(N2X,PAD,N2) vgd 21.1 %, vds 11.4 %: any 21.1 % / stress XMNR(N2X,PAD,N2) vgd 21.1 %, vds 11.4 %: any 21.1 % |
| ss | 3 V | 0.204 | 0.259 | 0.91 GHz | 0.91 GHz | stress XMN2(PAD,G2,N2) vds 21.6 %: any 21.6 % / stress XMN2(PAD,G2,N2) vds 21.6 %: any 21.6 % |

0.00 GHz: the lowest rate tried (0.25 GHz) already fails; the conditions are `reports/receiver.md`'s (DIN swing, G2 within 10 % of its target, no stack device above 1.2 V, judged at 1 mV, for more than 20 % of the half period, counting the time any of its |Vgs|, |Vgd|, |Vds| is above it).
