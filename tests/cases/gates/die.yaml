# origin: written for scarp-shift (issue 34)
# The test die's gates: what `scarp die` exits with (die/flow.py ok: kit DRC --no_density 0,
# kit LVS of the die without its pad ring a match, every ring and receiver figure measured) and
# the judgements die/measure.py makes on the way (a receiver's DIN swing in each judged half
# period, the pad diodes' forward bias against ESD_FORWARD_MAX, a ring's full cycle). Judges:
# tests/gates_die.py (no die flow, no ngspice: the receiver decks are read by a planted simulator
# that writes the waveforms the row asks for, the rings are planted ring.txt, the DRC a planted
# lyrdb; measure.rx_fmax / parse_ring / flow.read_drc and flow.ok decide).
# Receiver rows (tt and ss, NRX = 8 receivers, rx_fmax's six runs per corner): din_hi / din_lo
# value: DIN's high / low level, fraction of the corner's VDD, every receiver (or `receiver`
# only) at every corner (or `corner` only). ESD rows: value in V, how far the bond node
# (`node: bond`) or padres (`node: padres`) goes above VDDH (side above) or below 0 V (side
# below) in a run (every run, or `run` k only, counted from 0: the slow delay run, the lowest
# rate, the bisection's).
die_esd_forward:
  judge: scarpshift.die.measure.rx_fmax
  stated: "the receiver figure stands only below 0.3 V of forward bias on the pad's diodes (measure.ESD_FORWARD_MAX; README: The test die)"
  limit: 0.3
  step: 0.001
  sides: [above, below]
  items: [tt, ss, bond, padres, runs]
  rows:
    - {side: above, value: 0.301, expect: fail, note: "bond 3.601 V at tt (VDDH 3.3 V), 3.301 V at ss"}
    - {side: above, value: 0.3001, expect: fail}
    - {side: above, value: 0.3, expect: pass}
    - {side: below, value: 0.301, expect: fail, note: "bond at -0.301 V"}
    - {side: below, value: 0.3001, expect: fail}
    - {side: below, value: 0.3, expect: pass}
    - {side: one_of_many, id: padres-ss-run3, node: padres, dir: above, corner: ss, run: 3, value: 0.301, expect: fail,
       note: "padres alone, at ss alone, in one bisection run alone"}
    - {side: one_of_many, id: bond-tt-slow-run, node: bond, dir: below, corner: tt, run: 0, value: 0.301, expect: fail,
       note: "the bond node in the slow delay run alone"}
    - {side: inside, id: padres-every-run, node: padres, dir: above, value: 0.299, expect: pass}
die_rx_swing_high:
  judge: scarpshift.die.measure.rx_pass
  stated: "every DIN reaches 90 % of VDD in each judged high half period, at the lowest rate or the die fails (measure.rx_pass / rx_fmax)"
  limit: 0.9
  step: 0.001
  sides: [below]
  items: [tt, ss, rx0, rx1, rx2, rx3, rx4, rx5, rx6, rx7]
  rows:
    - {side: below, value: 0.899, expect: fail}
    - {side: below, value: 0.89, expect: fail}
    - {side: below, value: 0.9, expect: pass}
    - {side: one_of_many, id: rx5-ss-alone, receiver: 5, corner: ss, value: 0.899, expect: fail,
       note: "one receiver of eight at one corner"}
    - {side: one_of_many, id: rx0-tt-alone, receiver: 0, corner: tt, value: 0.899, expect: fail}
    - {side: inside, id: rx5-ss-at-limit, receiver: 5, corner: ss, value: 0.9, expect: pass}
die_rx_swing_low:
  judge: scarpshift.die.measure.rx_pass
  stated: "every DIN falls to 10 % of VDD in each judged low half period, at the lowest rate or the die fails (measure.rx_pass / rx_fmax)"
  limit: 0.1
  step: 0.001
  sides: [above]
  items: [tt, ss, rx0, rx1, rx2, rx3, rx4, rx5, rx6, rx7]
  rows:
    - {side: above, value: 0.101, expect: fail}
    - {side: above, value: 0.11, expect: fail}
    - {side: above, value: 0.1, expect: pass}
    - {side: one_of_many, id: rx7-tt-alone, receiver: 7, corner: tt, value: 0.101, expect: fail}
    - {side: one_of_many, id: rx2-ss-alone, receiver: 2, corner: ss, value: 0.101, expect: fail}
die_ring_cycles:
  judge: scarpshift.die.measure.parse_ring
  stated: "a ring gives its figure only with at least one full cycle after the enable (measure.parse_ring); one without fails the die (flow.ok)"
  limit: 3
  step: 1
  sides: [below]
  items: [lv tt, lv ss, lv ff, hv tt, hv ss, hv ff]
  rows:
    - {side: below, value: 2, expect: fail, note: "n0 falls and rises once after the enable: no interval of one direction"}
    - {side: below, value: 3, expect: pass, note: "fall, rise, fall: one full period"}
    - {side: below, id: edge-before-enable, value: 2, before: 1, expect: fail,
       note: "three edges, the first before the enable counts: not counted"}
    - {side: one_of_many, id: lv-ss-alone, ring: [lv, ss], value: 2, expect: fail}
    - {side: one_of_many, id: hv-ff-alone, ring: [hv, ff], value: 0, expect: fail}
    - {side: inside, id: hv-ff-at-limit, ring: [hv, ff], value: 3, expect: pass}
die_drc_errors:
  judge: scarpshift.die.flow.ok
  stated: "kit DRC --no_density of the merged die: 0 errors (flow.ok)"
  limit: 0
  step: 1
  sides: [above]
  items: [M1.b, M2.b, Act.b, Gat.a]
  rows:
    - {side: above, value: 1, expect: fail}
    - {side: above, value: 0, expect: pass}
    - {side: one_of_many, id: gat-a-alone, rule: Gat.a, value: 1, expect: fail, note: "one marker of one rule, the other rules clean"}
die_core_lvs:
  judge: scarpshift.die.flow.ok
  stated: "kit LVS (deep) of the die without its pad ring: a match (flow.ok)"
  limit: match
  step: null
  sides: [other]
  rows:
    - {side: other, value: mismatch, expect: fail}
    - {side: other, value: match, expect: pass}
