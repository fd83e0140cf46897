# Thin-oxide up-shifter scarp_lsup3_lv: state and benchmark (partial, written by hand)

NOT generated: `python -m scarpshift.char.lsbench` (the intended generator of this file) stopped at
the ss corner of scarp_lsup3_lv because the output's 10-90 % rise did not complete in its 4 ns
window (ngspice "measure sr ... out of interval"), so scarp_lsup_hv_1 and the kit's sg13g2_LevelUp
were not run in this bench. The figures below are copied from the runs that did finish
(build/char/lsup3/scarp_lsup3_lv/{tt,ss}/*.log, Magic-extracted netlist with parasitic caps,
10 fF, 50 ps input ramp, VDD2 = 2 VDD, VDDH = kit I/O supply at the corner).

| cell | corner (VDD/VDD2/VDDH/T) | tpd rise (ns) | tpd fall (ns) | out 10-90 rise/fall (ns) | leakage A low / A high (nW) | area (um^2) |
|---|---|---:|---:|---:|---:|---:|
| scarp_lsup3_lv (extracted) | tt (1.2/2.4/3.3 V/25 C) | 1.606 | 0.380 | 2.305/0.243 | 11.0 / 15290 (not settled 3 ns after the edge) | 1012.4 (133.92 x 7.56) |
| scarp_lsup3_lv (extracted) | ss (1.08/2.16/3.0 V/125 C) | 3.031 | 0.393 | not complete in 4 ns / - | 16.8 / 61770 (not settled) | 1012.4 |
| scarp_lsup3_lv (schematic, no parasitics) | tt | 0.339 | 0.192 | 0.304/0.102 | 11.1 / - | - |
| scarp_lsup3_lv (schematic, no parasitics) | ss | 0.555 | 0.296 | 0.492/0.166 | 16.8 / 56.3 | - |

Goal: <= 0.6 ns both edges at tt. Measured on the extracted cell: 1.606/0.380 ns: goal NOT met
(rising edge). The schematic meets it (0.339/0.192 ns); the extracted cell loses it to wiring:
the tile placer puts the 38 devices in one 134 um line and every net runs on a Metal3 track
across it, and the stage-1 and stage-2 latches (S1/S1B, H/HB) then resolve slowly.

Overstress (reports/overstress_scarp_lsup3_lv.md, extracted, tt and ss): no DC overstress in any
mode (worst DC 1.200 V tt, 1.080 V ss: devices between VDD and VDD2 by design). Of 8 modes only
x_low_ramped passes at both corners; x_low / x_high fail the 2 ns settle check (same slow latches)
and x_high_ramped fails static current 24 ns into the hold (stage 2 still resolving: H 2.57 V,
HB 3.22 V 30 ns after the ramp at tt). Ramped supplies (all three together over 100 ns, A held):
with A low the cell tracks the ramp; with A high the stage-2 latch lags the ramp and MCC / MPL3
carry up to 1.67 V (tt) / 1.53 V (ss) for some 15-30 ns after the supplies are up (transient,
reported, not failed). Transient peaks in the switching modes: MP3 Vds 2.50 V (tt) on the falling
output edge while G3 and H are still moving; MCB Vgs 1.68 V.
