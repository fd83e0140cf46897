# origin: written for scarp-shift (issue 34). The rate family: what turns the receiver bench,
# the transceiver bench and the shifter benchmarks red or "NOT met" (tests/gates_rate.py).
# rx_*: the receiver bench's three half-period conditions (char/rxbench.py half_period_ok, run
#   by rxbench.readings over every judged half period, periods 4-6, high and low, in both
#   readings: fixed latency = windows shifted by the PAD->DIN delay, same half period =
#   unshifted), on a synthetic run: pad square wave, DIN following it 0.1 half period later,
#   G2 at VDD2 (pad high) / VDD (pad low), three stack devices M1-M3 on nodes of their own.
#   value: a level in volts at tt (VDD 1.2 V, VDD2 2.4 V; rows with corner: ss at 1.08 / 2.16 V),
#   or a share of the half period; `only: k`: the change in period k only (the bench's k,
#   judged 3..5), else in every period. A failing row must fail for the gate's own reason.
# rx_goal_*: rxbench.goal_lines on benched rates (GHz); tx_*: txbench.toggle_ok on a synthetic
#   PAD (value in volts, periods 4-8 judged), the rate goal (MHz) and drive goal (mA);
#   hv_* / ls_*: hvbench / lsbench goals (ns, um^2) and the drive-series rule (ns).
rx_din_swing_high:
  judge: scarpshift.char.rxbench.readings
  stated: "DIN completes its 10-90 % swing: reaches 90 % of VDD in every high half (1.08 V at tt)"
  limit: 1.08
  step: 0.001
  sides: [below]
  items: [fixed-latency reading, same-half-period reading, the high halves of periods 4-6]
  rows:
    - {id: below-1.079, side: below, value: 1.079, expect: fail}
    - {id: below-1.08, side: below, value: 1.08, expect: pass}
    - {id: below-1.081, side: below, value: 1.081, expect: pass}
    - {id: below-0.971-corner=ss, side: below, value: 0.971, corner: ss, expect: fail, note: "ss: 90 % of 1.08 V is 0.972 V"}
    - {id: below-0.972-corner=ss, side: below, value: 0.972, corner: ss, expect: pass, note: "at the limit at ss (0.9 x 1.08 is 0.9720000000000001 in binary)"}
    - {id: one_of_many-1.079-only=4, side: one_of_many, value: 1.079, only: 4, expect: fail, note: "one high half of three short, the others full"}
    - {id: inside-1.08-only=4, side: inside, value: 1.08, only: 4, expect: pass}
    - {id: one_of_many-1.079-late, side: one_of_many, value: 1.079, late: true, expect: fail,
       note: "DIN reaches only 1.079 V inside the pad's half period and VDD just after: the fixed-latency reading passes, the same-half reading fails"}
    - {id: inside-1.08-late, side: inside, value: 1.08, late: true, expect: pass}
rx_din_swing_low:
  judge: scarpshift.char.rxbench.readings
  stated: "DIN completes its 10-90 % swing: reaches 10 % of VDD in every low half (0.12 V at tt)"
  limit: 0.12
  step: 0.001
  sides: [above]
  items: [fixed-latency reading, same-half-period reading, the low halves of periods 4-6]
  rows:
    - {id: above-0.121, side: above, value: 0.121, expect: fail}
    - {id: above-0.12, side: above, value: 0.12, expect: pass}
    - {id: above-0.119, side: above, value: 0.119, expect: pass}
    - {id: above-0.109-corner=ss, side: above, value: 0.109, corner: ss, expect: fail}
    - {id: above-0.108-corner=ss, side: above, value: 0.108, corner: ss, expect: pass}
    - {id: one_of_many-0.121-only=5, side: one_of_many, value: 0.121, only: 5, expect: fail, note: "one low half of three short"}
    - {id: inside-0.12-only=5, side: inside, value: 0.12, only: 5, expect: pass}
rx_g2_high_over:
  judge: scarpshift.char.rxbench.readings
  stated: "G2 ends the half period within 10 % of its target: VDD2 (2.4 V at tt) while the pad is high"
  limit: 2.64
  step: 0.001
  sides: [above]
  items: [the high halves of periods 4-6]
  rows:
    - {id: above-2.641, side: above, value: 2.641, expect: fail}
    - {id: above-2.64, side: above, value: 2.64, expect: pass, note: "2.64 - 2.4 is 0.2400000000000002 in binary"}
    - {id: above-2.639, side: above, value: 2.639, expect: pass}
    - {id: above-2.377-corner=ss, side: above, value: 2.377, corner: ss, expect: fail}
    - {id: above-2.376-corner=ss, side: above, value: 2.376, corner: ss, expect: pass}
    - {id: one_of_many-2.641-only=3, side: one_of_many, value: 2.641, only: 3, expect: fail}
    - {id: inside-2.64-only=3, side: inside, value: 2.64, only: 3, expect: pass}
rx_g2_high_under:
  judge: scarpshift.char.rxbench.readings
  stated: "G2 ends the half period within 10 % of its target: VDD2 (2.4 V at tt) while the pad is high"
  limit: 2.16
  step: 0.001
  sides: [below]
  items: [the high halves of periods 4-6]
  rows:
    - {id: below-2.159, side: below, value: 2.159, expect: fail}
    - {id: below-2.16, side: below, value: 2.16, expect: pass}
    - {id: below-1.943-corner=ss, side: below, value: 1.943, corner: ss, expect: fail}
    - {id: below-1.944-corner=ss, side: below, value: 1.944, corner: ss, expect: pass}
    - {id: one_of_many-2.159-only=5, side: one_of_many, value: 2.159, only: 5, expect: fail}
rx_g2_low_over:
  judge: scarpshift.char.rxbench.readings
  stated: "G2 ends the half period within 10 % of its target: VDD (1.2 V at tt) while the pad is low"
  limit: 1.32
  step: 0.001
  sides: [above]
  items: [the low halves of periods 4-6]
  rows:
    - {id: above-1.321, side: above, value: 1.321, expect: fail}
    - {id: above-1.32, side: above, value: 1.32, expect: pass, note: "1.32 - 1.2 is 0.1200000000000001 in binary"}
    - {id: above-1.189-corner=ss, side: above, value: 1.189, corner: ss, expect: fail}
    - {id: above-1.188-corner=ss, side: above, value: 1.188, corner: ss, expect: pass}
    - {id: one_of_many-1.321-only=4, side: one_of_many, value: 1.321, only: 4, expect: fail}
rx_g2_low_under:
  judge: scarpshift.char.rxbench.readings
  stated: "G2 ends the half period within 10 % of its target: VDD (1.2 V at tt) while the pad is low"
  limit: 1.08
  step: 0.001
  sides: [below]
  items: [the low halves of periods 4-6]
  rows:
    - {id: below-1.079, side: below, value: 1.079, expect: fail}
    - {id: below-1.08, side: below, value: 1.08, expect: pass}
    - {id: below-0.971-corner=ss, side: below, value: 0.971, corner: ss, expect: fail}
    - {id: below-0.972-corner=ss, side: below, value: 0.972, corner: ss, expect: pass}
    - {id: one_of_many-1.079-only=3, side: one_of_many, value: 1.079, only: 3, expect: fail}
rx_stress_voltage:
  judge: scarpshift.char.rxbench.readings
  stated: "no stack device has |Vgs|, |Vgd| or |Vds| above its limit (1.2 V, judged at 1 mV: beyond 1.2005 V) for more than 20 % of the half period"
  limit: 1.2005
  step: 0.0001
  sides: [above]
  items: [vgs, vgd, vds, M1, M2, M3, the halves of periods 4-6]
  rows:   # value: the quantity `kind` of device M1 (default), held for half of each half period
    - {id: above-1.2006-kind=vds, side: above, value: 1.2006, kind: vds, expect: fail}
    - {id: above-1.2005-kind=vds, side: above, value: 1.2005, kind: vds, expect: pass}
    - {id: above-1.2006-kind=vgs, side: above, value: 1.2006, kind: vgs, expect: fail}
    - {id: above-1.2005-kind=vgs, side: above, value: 1.2005, kind: vgs, expect: pass}
    - {id: above-1.2006-kind=vgd, side: above, value: 1.2006, kind: vgd, expect: fail}
    - {id: above-1.2005-kind=vgd, side: above, value: 1.2005, kind: vgd, expect: pass}
    - {id: above-1.201-kind=vds, side: above, value: 1.201, kind: vds, expect: fail}
    - {id: above-1.2004-kind=vds, side: above, value: 1.2004, kind: vds, expect: pass}
    - {id: above-1.2006-kind=vds-share=1.0, side: above, value: 1.2006, kind: vds, share: 1.0, expect: fail, note: "the whole half period"}
    - {id: one_of_many-1.2006-kind=vgs-device=M2, side: one_of_many, value: 1.2006, kind: vgs, device: M2, others: 1.2005, expect: fail, note: "M2 past, M1 and M3 at the limit"}
    - {id: inside-1.2005-kind=vgs-device=M2, side: inside, value: 1.2005, kind: vgs, device: M2, others: 1.2005, expect: pass}
    - {id: one_of_many-1.2006-kind=vds-only=4, side: one_of_many, value: 1.2006, kind: vds, only: 4, expect: fail, note: "in period 5 only"}
rx_stress_voltage_negative:
  judge: scarpshift.char.rxbench.readings
  stated: "|Vgs|, |Vgd|, |Vds|: a negative voltage beyond -1.2005 V counts as above the limit"
  limit: -1.2005
  step: 0.0001
  sides: [below]
  items: [vgs, vgd, vds]
  rows:
    - {id: below--1.2006-kind=vds, side: below, value: -1.2006, kind: vds, expect: fail}
    - {id: below--1.2005-kind=vds, side: below, value: -1.2005, kind: vds, expect: pass}
    - {id: below--1.2006-kind=vgs, side: below, value: -1.2006, kind: vgs, expect: fail}
    - {id: below--1.2005-kind=vgs, side: below, value: -1.2005, kind: vgs, expect: pass}
    - {id: below--1.2006-kind=vgd, side: below, value: -1.2006, kind: vgd, expect: fail}
    - {id: below--1.2005-kind=vgd, side: below, value: -1.2005, kind: vgd, expect: pass}
    - {id: one_of_many--1.2006-kind=vgd-device=M3, side: one_of_many, value: -1.2006, kind: vgd, device: M3, others: -1.2005, expect: fail}
rx_stress_share:
  judge: scarpshift.char.rxbench.readings
  stated: "above the limit for more than 20 % of the half period"
  limit: 0.20
  step: 0.01
  sides: [above]
  items: [vgs, vgd, vds, M1, M2, M3, the halves of periods 4-6]
  rows:   # value: the share of each half period device M1's `kind` spends at 1.5 V
    - {id: above-0.21-kind=vds, side: above, value: 0.21, kind: vds, expect: fail}
    - {id: above-0.201-kind=vds, side: above, value: 0.201, kind: vds, expect: fail}
    - {id: above-0.2001-kind=vds, side: above, value: 0.2001, kind: vds, expect: fail}
    - {id: above-0.2-kind=vds, side: above, value: 0.20, kind: vds, expect: pass}
    - {id: above-0.21-kind=vgs, side: above, value: 0.21, kind: vgs, expect: fail}
    - {id: above-0.2-kind=vgs, side: above, value: 0.20, kind: vgs, expect: pass}
    - {id: above-0.21-kind=vgd, side: above, value: 0.21, kind: vgd, expect: fail}
    - {id: above-0.2-kind=vgd, side: above, value: 0.20, kind: vgd, expect: pass}
    - {id: above-0.21-kind=vds-volts=1.2006, side: above, value: 0.21, kind: vds, volts: 1.2006, expect: fail, note: "just past both limits"}
    - {id: above-0.21-kind=vds-volts=1.2005, side: above, value: 0.21, kind: vds, volts: 1.2005, expect: pass, note: "long, but at the voltage limit"}
    - {id: one_of_many-0.201-kind=vds-device=M3, side: one_of_many, value: 0.201, kind: vds, device: M3, others: 0.20, expect: fail, note: "M3 past, M1 and M2 at the limit"}
    - {id: inside-0.2-kind=vds-device=M3, side: inside, value: 0.20, kind: vds, device: M3, others: 0.20, expect: pass}
    - {id: one_of_many-0.21-kind=vgs-only=5, side: one_of_many, value: 0.21, kind: vgs, only: 5, expect: fail, note: "in period 6 only"}
rx_stress_union:
  judge: scarpshift.char.rxbench.stress_fault
  stated: "a device is above its limit while any of its |Vgs|, |Vgd|, |Vds| is (issue 35): turns add up, overlaps count once; more than 20 % of the half period fails"
  limit: 0.20
  step: 0.01
  sides: [above]
  items: [vgs, vgd, vds, M1, M2, M3, the halves of periods 4-6]
  rows:   # value: the union of device M1's turns, [kind, start, share] of each half period at 1.5 V
    - {id: above-0.201-vgs+vgd, side: above, value: 0.201, turns: [[vgs, 0.0, 0.1005], [vgd, 0.5, 0.1005]], expect: fail, note: "each alone half the limit"}
    - {id: above-0.2-vgs+vgd, side: above, value: 0.20, turns: [[vgs, 0.0, 0.10], [vgd, 0.5, 0.10]], expect: pass}
    - {id: above-0.24-vgs+vgd, side: above, value: 0.24, turns: [[vgs, 0.3, 0.12], [vgd, 0.0, 0.12]], expect: fail, note: "c-rate's shares: 12 % and 12 % at different times"}
    - {id: above-0.201-vgs+vds, side: above, value: 0.201, turns: [[vgs, 0.0, 0.1], [vds, 0.5, 0.101]], expect: fail}
    - {id: above-0.2-vgs+vds, side: above, value: 0.20, turns: [[vgs, 0.0, 0.1], [vds, 0.5, 0.1]], expect: pass}
    - {id: above-0.201-vgd+vds, side: above, value: 0.201, turns: [[vds, 0.2, 0.1], [vgd, 0.7, 0.101]], expect: fail}
    - {id: above-0.2-vgd+vds, side: above, value: 0.20, turns: [[vds, 0.2, 0.1], [vgd, 0.7, 0.1]], expect: pass}
    - {id: above-0.201-three, side: above, value: 0.201, turns: [[vgs, 0.0, 0.07], [vgd, 0.3, 0.07], [vds, 0.6, 0.061]], expect: fail}
    - {id: above-0.2-three, side: above, value: 0.20, turns: [[vgs, 0.0, 0.07], [vgd, 0.3, 0.07], [vds, 0.6, 0.06]], expect: pass}
    - {id: above-0.201-overlap, side: above, value: 0.201, turns: [[vgs, 0.0, 0.15], [vgd, 0.1, 0.101]], expect: fail, note: "0.05 of the two overlap: counted once"}
    - {id: above-0.2-overlap, side: above, value: 0.20, turns: [[vgs, 0.0, 0.15], [vgd, 0.1, 0.10]], expect: pass, note: "0.15 + 0.10 summed would be 0.25"}
    - {id: inside-0.15-together, side: inside, value: 0.15, turns: [[vgs, 0.4, 0.15], [vgd, 0.4, 0.15]], expect: pass, note: "both at once, the same 15 %"}
    - {id: above-0.3-volts=1.2005, side: above, value: 0.30, volts: 1.2005, turns: [[vgs, 0.0, 0.15], [vgd, 0.5, 0.15]], expect: pass, note: "long, but at the voltage limit"}
    - {id: above-0.3-volts=1.2006, side: above, value: 0.30, volts: 1.2006, turns: [[vgs, 0.0, 0.15], [vgd, 0.5, 0.15]], expect: fail, note: "just past the voltage limit"}
    - {id: one_of_many-0.201-device=M2, side: one_of_many, value: 0.201, device: M2, turns: [[vgs, 0.0, 0.1005], [vgd, 0.5, 0.1005]], others: [[vgs, 0.0, 0.10], [vgd, 0.5, 0.10]], expect: fail, note: "M2 past, M1 and M3 at the limit"}
    - {id: inside-0.2-device=M2, side: inside, value: 0.20, device: M2, turns: [[vgs, 0.0, 0.10], [vgd, 0.5, 0.10]], others: [[vgs, 0.0, 0.10], [vgd, 0.5, 0.10]], expect: pass}
    - {id: one_of_many-0.201-only=4, side: one_of_many, value: 0.201, only: 4, turns: [[vgd, 0.0, 0.1005], [vds, 0.5, 0.1005]], expect: fail, note: "in period 5 only"}
rx_goal_tt:
  judge: scarpshift.char.rxbench.goal_lines
  stated: "README / reports/receiver.md: tt at least 1 GHz with every condition met (both readings, no pad cap); scarp_rxtol3 bench.goal_ghz"
  limit: 1.0
  step: 0.01
  sides: [below]
  items: [fixed-latency reading, same-half-period reading]
  rows:   # value: the tt rate (GHz) of both readings; ss at 2.5. cell: its bench.goal_ghz, else the bench's default
    - {id: below-0.99, side: below, value: 0.99, expect: fail}
    - {id: below-1.0, side: below, value: 1.0, expect: pass}
    - {id: below-0.99-cell=rxtol3, side: below, value: 0.99, cell: scarp_rxtol3, expect: fail}
    - {id: below-1.0-cell=rxtol3, side: below, value: 1.0, cell: scarp_rxtol3, expect: pass}
    - {id: one_of_many-0.99-reading=latency, side: one_of_many, value: 0.99, reading: latency, expect: fail, note: "fixed latency short, same half period 2.5 GHz"}
    - {id: one_of_many-0.99-reading=same, side: one_of_many, value: 0.99, reading: same, expect: fail, note: "same half period short, fixed latency 2.5 GHz"}
rx_goal_ss:
  judge: scarpshift.char.rxbench.goal_lines
  stated: "ss at least 0.5 GHz with every condition met (both readings, no pad cap)"
  limit: 0.5
  step: 0.01
  sides: [below]
  items: [tt, ss]
  rows:
    - {id: below-0.49, side: below, value: 0.49, expect: fail}
    - {id: below-0.5, side: below, value: 0.5, expect: pass}
    - {id: below-0.49-cell=rxtol3, side: below, value: 0.49, cell: scarp_rxtol3, expect: fail}
    - {id: below-0.5-cell=rxtol3, side: below, value: 0.5, cell: scarp_rxtol3, expect: pass}
    - {id: one_of_many-0.49-rates=tt1.0, side: one_of_many, value: 0.49, rates: {tt: 1.0}, expect: fail, note: "tt at its goal, ss short"}
    - {id: one_of_many-0.5-rates=tt0.99, side: one_of_many, value: 0.5, rates: {tt: 0.99}, expect: fail, note: "ss at its goal, tt short"}
    - {id: inside-0.5-rates=tt1.0, side: inside, value: 0.5, rates: {tt: 1.0}, expect: pass}
tx_toggle_high:
  judge: scarpshift.char.txbench.toggle_ok
  stated: "PAD crosses 90 % of VDD in every period after the first three (1.08 V at tt)"
  limit: 1.08
  step: 0.001
  sides: [below]
  items: [periods 4-8]
  rows:   # value: PAD's high level (V)
    - {id: below-1.079, side: below, value: 1.079, expect: fail}
    - {id: below-1.08, side: below, value: 1.08, expect: pass}
    - {id: below-0.971-corner=ss, side: below, value: 0.971, corner: ss, expect: fail}
    - {id: below-0.972-corner=ss, side: below, value: 0.972, corner: ss, expect: pass, note: "0.9 x 1.08 is 0.9720000000000001 in binary"}
    - {id: one_of_many-1.079-only=6, side: one_of_many, value: 1.079, only: 6, expect: fail, note: "period 7 of 8 only"}
    - {id: one_of_many-1.079-only=7, side: one_of_many, value: 1.079, only: 7, expect: fail, note: "the last period only"}
    - {id: inside-1.08-only=6, side: inside, value: 1.08, only: 6, expect: pass}
tx_toggle_low:
  judge: scarpshift.char.txbench.toggle_ok
  stated: "PAD crosses 10 % of VDD in every period after the first three (0.12 V at tt)"
  limit: 0.12
  step: 0.001
  sides: [above]
  items: [periods 4-8]
  rows:   # value: PAD's low level (V)
    - {id: above-0.121, side: above, value: 0.121, expect: fail}
    - {id: above-0.12, side: above, value: 0.12, expect: pass}
    - {id: above-0.109-corner=ss, side: above, value: 0.109, corner: ss, expect: fail}
    - {id: above-0.108-corner=ss, side: above, value: 0.108, corner: ss, expect: pass}
    - {id: one_of_many-0.121-only=3, side: one_of_many, value: 0.121, only: 3, expect: fail, note: "the first judged period only"}
tx_rate_goal:
  judge: scarpshift.char.txbench.rate_goal_met
  stated: "reports/transceiver.md: toggle rate into 5 pF at least 250 MHz at tt"
  limit: 250
  step: 0.1
  sides: [below]
  rows:   # value: MHz
    - {id: below-249.9, side: below, value: 249.9, expect: fail}
    - {id: below-250, side: below, value: 250, expect: pass}
tx_drive_goal:
  judge: scarpshift.char.txbench.drive_goal_met
  stated: "reports/transceiver.md: at least 4 mA both ways at tt (sink at 0.4 V, source at VDD - 0.4 V)"
  limit: 4.0
  step: 0.01
  sides: [below]
  items: [sink, source]
  rows:   # value: mA on `edge` (both when not given), 6 mA on the other
    - {id: below-3.99-edge=sink, side: below, value: 3.99, edge: sink, expect: fail}
    - {id: below-3.99-edge=source, side: below, value: 3.99, edge: source, expect: fail}
    - {id: below-4.0, side: below, value: 4.0, expect: pass}
    - {id: one_of_many-3.99-edge=source, side: one_of_many, value: 3.99, edge: source, expect: fail, note: "sink 6 mA, source short"}
hv_goal_delay:
  judge: scarpshift.char.hvbench.goal_met
  stated: "reports/hv_cells.md: scarp_lsup_hv_1 at most 0.35 ns both edges at tt"
  limit: 0.35
  step: 0.001
  sides: [above]
  items: [rise, fall, area]
  rows:   # value: ns on `edge` (both when not given), 0.30 ns on the other; area 60 um^2 unless `area`
    - {id: above-0.351-edge=rise, side: above, value: 0.351, edge: rise, expect: fail}
    - {id: above-0.351-edge=fall, side: above, value: 0.351, edge: fall, expect: fail}
    - {id: above-0.35, side: above, value: 0.35, expect: pass}
    - {id: one_of_many-0.351-edge=fall, side: one_of_many, value: 0.351, edge: fall, expect: fail}
    - {id: one_of_many-0.35-area=65.01, side: one_of_many, value: 0.35, area: 65.01, expect: fail, note: "both edges at the limit, the area past it"}
hv_goal_area:
  judge: scarpshift.char.hvbench.goal_met
  stated: "reports/hv_cells.md: scarp_lsup_hv_1 at most 65 um^2"
  limit: 65.0
  step: 0.01
  sides: [above]
  rows:   # value: um^2, delay 0.30 ns both edges
    - {id: above-65.01, side: above, value: 65.01, expect: fail}
    - {id: above-65.0, side: above, value: 65.0, expect: pass}
hv_series:
  judge: scarpshift.char.hvbench.series_verdicts
  stated: "README / reports/hv_cells.md: each scarp_lsup_hv_<n> at n x 10 fF no slower than scarp_lsup_hv_1 at 10 fF, both edges, both corners"
  limit: 0.30
  step: 0.001
  sides: [above]
  items: [scarp_lsup_hv_2, scarp_lsup_hv_4, tt, ss_cold, rise, fall]
  rows:   # value: ns of one member arc; drive 1 at 0.30 ns (tt) / 0.50 ns (ss_cold), other arcs 0.01 ns faster
    - {id: above-0.301, side: above, value: 0.301, expect: fail}
    - {id: above-0.3, side: above, value: 0.30, expect: pass, note: "equal is no slower"}
    - {id: above-0.301-edge=fall, side: above, value: 0.301, edge: fall, expect: fail}
    - {id: one_of_many-0.501-edge=fall-cell=lsup_hv_4-corner=ss_cold, side: one_of_many, value: 0.501, cell: scarp_lsup_hv_4, corner: ss_cold, edge: fall, expect: fail}
    - {id: inside-0.5-edge=fall-cell=lsup_hv_4-corner=ss_cold, side: inside, value: 0.50, cell: scarp_lsup_hv_4, corner: ss_cold, edge: fall, expect: pass}
ls_goal_delay:
  judge: scarpshift.char.lsbench.goal_met
  stated: "reports/lsup3_lv.md: scarp_lsup3_lv at most 0.6 ns both edges at tt"
  limit: 0.6
  step: 0.001
  sides: [above]
  items: [rise, fall]
  rows:   # value: ns on `edge` (both when not given), 0.40 ns on the other
    - {id: above-0.601-edge=rise, side: above, value: 0.601, edge: rise, expect: fail}
    - {id: above-0.601-edge=fall, side: above, value: 0.601, edge: fall, expect: fail}
    - {id: above-0.6, side: above, value: 0.6, expect: pass}
    - {id: one_of_many-0.601-edge=rise, side: one_of_many, value: 0.601, edge: rise, expect: fail}
