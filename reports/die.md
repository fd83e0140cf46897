# The test die (make die)

The kit's sg13g2_io pad ring (the platform's pad.tcl) and seal ring (the kit's sealring.py) around a core placed and routed by OpenROAD-flow-scripts (ihp-sg13g2, untouched) with our cells; design files in `die/`. Written by `scarp die` (`scarpshift.die.flow`); every number below was measured by that run.

## Size

- Die 1040 x 1040 um = 1.082 mm^2, pad-limited: 17 pads (5 north, 5 east, 4 south, 3 west); with the platform's 180 um pad cells, 70 um bond pads and 70 um seal-ring offset, the five 80 um pads of the longest side set the edge: 2 x (70 + 70 + 180) + 5 x 80 = 1040 um.
- Core 319.7 x 313.7 um; our instances 53 (dont-touch 36).

## Cells

| cell | count |
|---|---:|
| scarp_bondpad | 17 |
| scarp_lsdn_hv_1 | 3 |
| scarp_lsup3_lv | 11 |
| scarp_lsup_hv_1 | 3 |
| scarp_rxtol3 | 19 |
| sg13g2_Corner | 4 |
| sg13g2_IOPadAnalog | 3 |
| sg13g2_IOPadIOVdd | 1 |
| sg13g2_IOPadIOVss | 1 |
| sg13g2_IOPadIn | 5 |
| sg13g2_IOPadOut4mA | 5 |
| sg13g2_IOPadVdd | 1 |
| sg13g2_IOPadVss | 1 |
| sg13g2_and2_1 | 1 |
| sg13g2_and4_1 | 2 |
| sg13g2_antennanp | 1 |
| sg13g2_buf_1 | 4 |
| sg13g2_buf_16 | 3 |
| sg13g2_dfrbp_1 | 24 |
| sg13g2_nand2_1 | 2 |
| sg13g2_or2_1 | 1 |
| sg13g2_or4_1 | 2 |

## Physical verification of the merged GDS (die + seal ring)

- Kit DRC `--no_density`: **0 errors** (none)
- Kit DRC with density, on the die after the kit's filler generator (filler.py: Activ/GatPoly, Metal1-5, TopMetal fill): **1 errors** (GFil.g 1)
- Kit LVS (`--run_mode=deep`) of the whole die, netlist from `write_cdl -include_fillers` with the kit stdcell CDL, the kit sg13g2_io CDL and ours: **MISMATCH** (scarp_die/SCARP_DIE:Skipped; sg13g2_Clamp_N20N0D/SG13G2_CLAMP_N20N0D:NoMatch; sg13g2_Clamp_N2N2D/SG13G2_CLAMP_N2N2D:NoMatch; sg13g2_Clamp_N43N43D4R/SG13G2_CLAMP_N43N43D4R:NoMatch; sg13g2_Clamp_P20N0D/SG13G2_CLAMP_P20N0D:NoMatch; sg13g2_DCNDiode/SG13G2_DCNDIODE:NoMatch; sg13g2_DCPDiode/SG13G2_DCPDIODE:NoMatch; sg13g2_Filler1000/-:Mismatch; sg13g2_Filler200/-:Mismatch; sg13g2_Filler2000/-:Mismatch; sg13g2_Filler4000/-:Mismatch; sg13g2_GateLevelUpInv/SG13G2_GATELEVELUPINV:Skipped; sg13g2_IOPadAnalog/SG13G2_IOPADANALOG:Skipped; sg13g2_IOPadIOVdd/SG13G2_IOPADIOVDD:Skipped; sg13g2_IOPadIOVss/SG13G2_IOPADIOVSS:Skipped; sg13g2_IOPadIn/SG13G2_IOPADIN:Skipped; sg13g2_IOPadOut4mA/SG13G2_IOPADOUT4MA:Skipped; sg13g2_IOPadVdd/SG13G2_IOPADVDD:Skipped; sg13g2_IOPadVss/SG13G2_IOPADVSS:Skipped; sg13g2_LevelDown/SG13G2_LEVELDOWN:Skipped; sg13g2_LevelUpInv/SG13G2_LEVELUPINV:NoMatch; sg13g2_RCClampInverter/SG13G2_RCCLAMPINVERTER:NoMatch; sg13g2_SecondaryProtection/SG13G2_SECONDARYPROTECTION:NoMatch)
- Kit LVS (deep) of the die without its pad ring (kit io cells, corners, io fillers, bond pads and seal ring taken out of the layout, their instances and the pad pins out of the netlist; `flow.core_lvs`): **match** (16 circuit(s) match)

### The kit's io cells alone (`flow.kit_io_lvs`)

Each kit io cell the die uses, from the kit's own GDS against the kit's own CDL, with the kit's LVS (deep). The kit deck skips a top circuit whose subcircuits do not match, so while these fail the whole die cannot match at its top level; the core LVS above is the die's check up to the pad ring's edge.

| kit io cell | alone vs the kit CDL | circuits |
|---|---|---|
| sg13g2_Filler1000 | MISMATCH | sg13g2_Filler1000/-:Mismatch |
| sg13g2_Filler200 | MISMATCH | sg13g2_Filler200/-:Mismatch |
| sg13g2_Filler2000 | MISMATCH | sg13g2_Filler2000/-:Mismatch |
| sg13g2_Filler4000 | MISMATCH | sg13g2_Filler4000/-:Mismatch |
| sg13g2_IOPadAnalog | MISMATCH | sg13g2_Clamp_N20N0D/SG13G2_CLAMP_N20N0D:NoMatch; sg13g2_Clamp_P20N0D/SG13G2_CLAMP_P20N0D:NoMatch; sg13g2_DCNDiode/SG13G2_DCNDIODE:NoMatch; sg13g2_DCPDiode/SG13G2_DCPDIODE:NoMatch; sg13g2_IOPadAnalog/SG13G2_IOPADANALOG:Skipped; sg13g2_SecondaryProtection/SG13G2_SECONDARYPROTECTION:NoMatch |
| sg13g2_IOPadIOVdd | MISMATCH | sg13g2_Clamp_N43N43D4R/SG13G2_CLAMP_N43N43D4R:NoMatch; sg13g2_IOPadIOVdd/SG13G2_IOPADIOVDD:Skipped; sg13g2_RCClampInverter/SG13G2_RCCLAMPINVERTER:NoMatch |
| sg13g2_IOPadIOVss | MISMATCH | sg13g2_DCNDiode/SG13G2_DCNDIODE:NoMatch; sg13g2_DCPDiode/SG13G2_DCPDIODE:NoMatch; sg13g2_IOPadIOVss/SG13G2_IOPADIOVSS:Skipped |
| sg13g2_IOPadIn | MISMATCH | sg13g2_DCNDiode/SG13G2_DCNDIODE:NoMatch; sg13g2_DCPDiode/SG13G2_DCPDIODE:NoMatch; sg13g2_IOPadIn/SG13G2_IOPADIN:Skipped; sg13g2_LevelDown/SG13G2_LEVELDOWN:Skipped; sg13g2_SecondaryProtection/SG13G2_SECONDARYPROTECTION:NoMatch |
| sg13g2_IOPadOut4mA | MISMATCH | sg13g2_Clamp_N2N2D/SG13G2_CLAMP_N2N2D:NoMatch; sg13g2_DCNDiode/SG13G2_DCNDIODE:NoMatch; sg13g2_DCPDiode/SG13G2_DCPDIODE:NoMatch; sg13g2_GateLevelUpInv/SG13G2_GATELEVELUPINV:Skipped; sg13g2_IOPadOut4mA/SG13G2_IOPADOUT4MA:Skipped; sg13g2_LevelUpInv/SG13G2_LEVELUPINV:NoMatch |
| sg13g2_IOPadVdd | MISMATCH | sg13g2_Clamp_N43N43D4R/SG13G2_CLAMP_N43N43D4R:NoMatch; sg13g2_IOPadVdd/SG13G2_IOPADVDD:Skipped; sg13g2_RCClampInverter/SG13G2_RCCLAMPINVERTER:NoMatch |
| sg13g2_IOPadVss | MISMATCH | sg13g2_DCNDiode/SG13G2_DCNDIODE:NoMatch; sg13g2_DCPDiode/SG13G2_DCPDIODE:NoMatch; sg13g2_IOPadVss/SG13G2_IOPADVSS:Skipped |

11 of 11 fail alone.

## Rings as routed on the die

Deck per ring (scarpshift.die.dering): the die's final netlist (6_final.v) and the routed wiring of every net the ring touches from the die's SPEF (OpenRCX, the platform's rcx_patterns.rules: every R and C node by node; coupling to nets outside the deck taken to ground), our cells from their Magic-extracted netlists with parasitic caps, the kit's standard cells from the kit's netlist; the divider's first flop as the load it is; ideal supplies (the PDN's resistance is not in the deck), ramped together from 0 V over 1 ns as at power-up; the enable pad replaced by a source that rises at 3 ns; the reset held released.

Waveforms: build/reports/die_rings.png; the die: build/reports/die.png.

3 pairs per ring behind a sg13g2_nand2_1 enable; per-pair delay = mean 50 % delay from the ring's first 1.2 V node to its last / pairs.

| corner | VDD / VDD2 / VDDH (V) | thin-oxide ring (MHz) | per pair (ps) | hv ring (MHz) | per pair (ps) | frequency ratio thin/hv |
|---|---|---:|---:|---:|---:|---:|
| tt | 1.2 / 2.4 / 3.3 | 103 | 1541 (6 cycles) | 222 | 711 (15 cycles) | 0.46 |
| ss | 1.08 / 2.16 / 3 | 62 | 2561 (3 cycles) | 120 | 1320 (7 cycles) | 0.51 |
| ff | 1.32 / 2.64 / 3.6 | 159 | 1002 (10 cycles) | 364 | 430 (25 cycles) | 0.44 |

Routed wire capacitance of the thin-oxide ring's nets (SPEF, fF): dl[0] 31.6, enlv 7.3, lv[1] 5.0, lv[2] 21.6, lv[3] 15.6, lvh[0] 26.8, lvh[1] 10.6, lvh[2] 6.8

Routed wire capacitance of the hv ring's nets (SPEF, fF): dh[0] 4.6, enhv 7.4, hv[1] 1.3, hv[2] 0.7, hv[3] 0.7, hvh[0] 0.6, hvh[1] 1.1, hvh[2] 1.1

## Receivers on the stressed pad (IOPadAnalog with its clamps, diodes and secondary protection in the path, 50 ohm source)

| corner | receiver | max square-wave rate (GHz) | PAD->DIN rise / fall (ns) |
|---|---:|---:|---|
| tt | all | **not measured** | |
| ss | all | **not measured** | |


## Run time (this machine, `nproc` = 2)

| step | s |
|---|---:|
| ORFS synth | 3 |
| ORFS floorplan | 7 |
| ORFS place | 7 |
| ORFS cts | 3 |
| ORFS route | 211 |
| ORFS finish | 13 |
| seal ring + merge | 3 |
| kit DRC --no_density | 604 |
| write_cdl | 0 |
| kit LVS deep | 71 |
| kit LVS deep, die without pad ring | 15 |
| kit LVS deep, each kit io cell alone | 61 |
| kit filler.py | 184 |
| kit DRC with density | 623 |
| measurements | 246 |
| total | 2052 |

