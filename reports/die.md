# The test die (make die)

The kit's sg13g2_io pad ring (the platform's pad.tcl) and seal ring (the kit's sealring.py) around a core placed and routed by OpenROAD-flow-scripts (ihp-sg13g2, untouched) with our cells; design files in `die/`. Written by `scarp die` (`scarpshift.die.flow`); every number below was measured by that run.

## Size

- Die 1040 x 1040 um = 1.082 mm^2, pad-limited: 17 pads (5 north, 5 east, 4 south, 3 west); with the platform's 180 um pad cells, 70 um bond pads and 70 um seal-ring offset, the five 80 um pads of the longest side set the edge: 2 x (70 + 70 + 180) + 5 x 80 = 1040 um.
- Core 319.7 x 313.7 um; our cells: 36 instances in the core, dont-touch 36 (block/dont_touch.tcl), and 17 bond pads (`scarpshift.die.bondpad`).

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
| sg13g2_buf_1 | 3 |
| sg13g2_buf_16 | 3 |
| sg13g2_dfrbp_1 | 24 |
| sg13g2_nand2_1 | 2 |
| sg13g2_or2_1 | 1 |
| sg13g2_or4_1 | 2 |

## Physical verification of the merged GDS (die + seal ring)

- Kit DRC `--no_density`: **0 errors** (none)
- Kit DRC with density, on the die after the kit's filler generator (filler.py: Activ/GatPoly, Metal1-5, TopMetal fill): **0 errors** (none)
- Kit LVS (`--run_mode=deep`) of the whole die, netlist from `write_cdl -include_fillers` with the kit stdcell CDL, the kit sg13g2_io CDL and ours: **MISMATCH** (scarp_die/SCARP_DIE:Skipped; sg13g2_Clamp_N20N0D/SG13G2_CLAMP_N20N0D:NoMatch; sg13g2_Clamp_N2N2D/SG13G2_CLAMP_N2N2D:NoMatch; sg13g2_Clamp_N43N43D4R/SG13G2_CLAMP_N43N43D4R:NoMatch; sg13g2_Clamp_P20N0D/SG13G2_CLAMP_P20N0D:NoMatch; sg13g2_DCNDiode/SG13G2_DCNDIODE:NoMatch; sg13g2_DCPDiode/SG13G2_DCPDIODE:NoMatch; sg13g2_Filler1000/-:Mismatch; sg13g2_Filler200/-:Mismatch; sg13g2_Filler2000/-:Mismatch; sg13g2_Filler4000/-:Mismatch; sg13g2_GateLevelUpInv/SG13G2_GATELEVELUPINV:Skipped; sg13g2_IOPadAnalog/SG13G2_IOPADANALOG:Skipped; sg13g2_IOPadIOVdd/SG13G2_IOPADIOVDD:Skipped; sg13g2_IOPadIOVss/SG13G2_IOPADIOVSS:Skipped; sg13g2_IOPadIn/SG13G2_IOPADIN:Skipped; sg13g2_IOPadOut4mA/SG13G2_IOPADOUT4MA:Skipped; sg13g2_IOPadVdd/SG13G2_IOPADVDD:Skipped; sg13g2_IOPadVss/SG13G2_IOPADVSS:Skipped; sg13g2_LevelDown/SG13G2_LEVELDOWN:Skipped; sg13g2_LevelUpInv/SG13G2_LEVELUPINV:NoMatch; sg13g2_RCClampInverter/SG13G2_RCCLAMPINVERTER:NoMatch; sg13g2_SecondaryProtection/SG13G2_SECONDARYPROTECTION:NoMatch)
- Kit LVS (deep) of the die without its pad ring (kit io cells, corners, io fillers, bond pads and seal ring taken out of the layout, their instances and the pad pins out of the netlist; `flow.core_lvs`): **match** (14 circuit(s) match)

GatPoly density (drawn and fill) of the filled die by region, from its layout (`flow.gatpoly_bands`); the kit's global GatPoly minimum is checked by GFil.g:

| region | area (um^2) | GatPoly |
|---|---:|---:|
| core area | 102400 | 29.14 % |
| kit io cells | 417602 | 5.04 % |
| bond pads | 83300 | 28.00 % |
| rest (pad ring to core, seal ring) | 478298 | 18.54 % |
| die | 1081600 | 15.06 % |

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
| tt | 1.2 / 2.4 / 3.3 | 110 | 1432 (7 cycles) | 220 | 719 (15 cycles) | 0.50 |
| ss | 1.08 / 2.16 / 3 | 66 | 2396 (3 cycles) | 119 | 1332 (7 cycles) | 0.55 |
| ff | 1.32 / 2.64 / 3.6 | 173 | 913 (11 cycles) | 360 | 436 (25 cycles) | 0.48 |

Routed wire capacitance of the thin-oxide ring's nets (SPEF, fF): dl[0] 28.2, enlv 7.7, lv[1] 1.6, lv[2] 1.8, lv[3] 2.2, lvh[0] 26.0, lvh[1] 11.4, lvh[2] 1.4

Routed wire capacitance of the hv ring's nets (SPEF, fF): dh[0] 3.6, enhv 8.9, hv[1] 0.6, hv[2] 0.4, hv[3] 0.6, hvh[0] 1.4, hvh[1] 1.8, hvh[2] 2.3

## Receivers on the stressed pad (IOPadAnalog with its clamps, diodes and secondary protection in the path, 50 ohm source)

| corner | receiver | max square-wave rate (GHz) | PAD->DIN rise / fall (ns) |
|---|---:|---:|---|
| tt | 0 | 0.32 (next step 0.37 fails) | 0.516 / 1.416 |
| tt | 1 | 0.32 (next step 0.37 fails) | 0.514 / 1.416 |
| tt | 2 | 0.32 (next step 0.37 fails) | 0.514 / 1.416 |
| tt | 3 | 0.32 (next step 0.37 fails) | 0.516 / 1.416 |
| tt | 4 | 0.32 (next step 0.37 fails) | 0.516 / 1.416 |
| tt | 5 | 0.32 (next step 0.37 fails) | 0.514 / 1.416 |
| tt | 6 | 0.32 (next step 0.37 fails) | 0.514 / 1.416 |
| tt | 7 | 0.32 (next step 0.37 fails) | 0.516 / 1.416 |
| ss | 0 | 0.24 (next step 0.27 fails) | 0.728 / 1.744 |
| ss | 1 | 0.24 (next step 0.27 fails) | 0.726 / 1.742 |
| ss | 2 | 0.24 (next step 0.27 fails) | 0.726 / 1.742 |
| ss | 3 | 0.24 (next step 0.27 fails) | 0.728 / 1.744 |
| ss | 4 | 0.24 (next step 0.27 fails) | 0.728 / 1.744 |
| ss | 5 | 0.24 (next step 0.27 fails) | 0.726 / 1.742 |
| ss | 6 | 0.24 (next step 0.27 fails) | 0.726 / 1.742 |
| ss | 7 | 0.24 (next step 0.27 fails) | 0.728 / 1.744 |

The kit's pad netlist (sg13g2_IOPadAnalog: clamps, DC diodes, secondary protection, rppd) and the kit's resistor and diode corners are in the deck; the diode cards darea and dperim are read from a deck-local copy with tt=0 (`measure.esd_lib`): with tt=700 ns ngspice stalls on them (their breakdown branch starts at -3 n Vt, a current and charge step on the diode's 110 kOhm series node). tt only scales the charge of a forward-biased diode; the largest forward bias on the pad's diodes in any run was -0 mV at tt, -0 mV at ss (the figure stands only below 300 mV).


## Run time (this machine, `nproc` = 4)

| step | s |
|---|---:|
| ORFS synth | 4 |
| ORFS floorplan | 7 |
| ORFS place | 8 |
| ORFS cts | 4 |
| ORFS route | 226 |
| ORFS finish | 11 |
| seal ring + merge | 3 |
| kit DRC --no_density | 404 |
| write_cdl | 0 |
| kit LVS deep | 61 |
| kit LVS deep, die without pad ring | 14 |
| kit LVS deep, each kit io cell alone | 48 |
| kit filler.py | 145 |
| kit DRC with density | 208 |
| measurements | 1126 |
| total | 2269 |

