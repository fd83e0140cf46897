# Overstress: scarp_lsdn_hv_1

Magic-extracted netlist with parasitic caps; limits |Vgs|, |Vgd|, |Vds| <= 1.2 V for sg13_lv devices and 3.3 V for sg13_hv devices at DC (fail), transient peaks reported only.
The quasi-static column: the same sequence as one DC sweep (every source moved along the mode's path, each point continuing from the last: an infinitely slow edge), each held state judged as the DC.

| corner | mode | worst DC (device: quantity) | worst transient peak | quasi-static worst DC | static currents (uA) | result |
|---|---|---|---|---|---|---|
| tt | a_high | MPH=X0(VDD,A,AN): vgs 3.300 V | MNO=X2(X,AN,VSS): vgs 1.535 V | MPH=X0(VDD,A,AN): vgs 3.300 V (state 1 of 1) | VDD -0.000, VDD@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold -0.000 | PASS |
| tt | a_low | MPO=X1(VDD,AN,X): vgs 1.200 V | MPO=X1(VDD,AN,X): vgd 1.635 V | MPO=X1(VDD,AN,X): vgs 1.200 V (state 1 of 1) | VDD -0.000, VDD@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold -0.000 | PASS |
| ss | a_high | MPH=X0(VDD,A,AN): vgs 3.000 V | MNO=X2(X,AN,VSS): vgs 1.408 V | MPH=X0(VDD,A,AN): vgs 3.000 V (state 1 of 1) | VDD -0.000, VDD@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |
| ss | a_low | MPO=X1(VDD,AN,X): vgs 1.080 V | MPO=X1(VDD,AN,X): vgd 1.538 V | MPO=X1(VDD,AN,X): vgs 1.080 V (state 1 of 1) | VDD -0.001, VDD@hold -0.001, VSS 0.001, VSS@hold 0.001, A 0.000, A@hold -0.000 | PASS |

## Per device (tt), DC / peak in V

| device | kind | a_high DC vgs/vgd/vds | a_low DC vgs/vgd/vds | peak vgs/vgd/vds (all modes) |
|---|---|---|---|---|
| MPH=X0(VDD,A,AN) | hv | 3.30/2.10/1.20 | 1.20/1.20/0.00 | 3.30/2.10/1.64 |
| MPO=X1(VDD,AN,X) | lv | 1.20/1.20/0.00 | 1.20/0.00/1.20 | 1.62/1.64/1.25 |
| MNO=X2(X,AN,VSS) | lv | 0.00/1.20/1.20 | 1.20/1.20/0.00 | 1.54/1.62/1.22 |
| MPH=X3(AN,A,VDD) | hv | 2.10/3.30/1.20 | 1.20/1.20/0.00 | 2.10/3.30/1.64 |
| MPH=X4(AN,A,VDD) | hv | 2.10/3.30/1.20 | 1.20/1.20/0.00 | 2.10/3.30/1.64 |
| MPO=X5(X,AN,VDD) | lv | 1.20/1.20/0.00 | 0.00/1.20/1.20 | 1.64/1.62/1.25 |
| MPH=X6(VDD,A,AN) | hv | 3.30/2.10/1.20 | 1.20/1.20/0.00 | 3.30/2.10/1.64 |
| MNH=X7(AN,A,VSS) | hv | 3.30/3.30/0.00 | 0.00/1.20/1.20 | 3.30/3.30/1.54 |
| MPH=X8(AN,A,VDD) | hv | 2.10/3.30/1.20 | 1.20/1.20/0.00 | 2.10/3.30/1.64 |

## Stress time after each edge

Time each |Vgs| / |Vgd| / |Vds| stays above the device's limit after one input edge (worst edge of the mode), in ns, then the time any of the three is above it (the device's own stress time: overlaps count once, turns add up) and that as a share of the period at the benchmark rate. Reported, not failed (the DC values above are the pass/fail).

### tt (no benchmark rate stated)

| device | a_high vgs/vgd/vds/any ns (share) | a_low vgs/vgd/vds/any ns (share) |
|---|---|---|
| MPH=X0(VDD,A,AN) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPO=X1(VDD,AN,X) | 0.084/0.000/0.080/0.134 | 0.184/0.184/0.000/0.184 |
| MNO=X2(X,AN,VSS) | 0.084/0.084/0.000/0.084 | 0.000/0.184/0.210/0.324 |
| MPH=X3(AN,A,VDD) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPH=X4(AN,A,VDD) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPO=X5(X,AN,VDD) | 0.000/0.084/0.080/0.134 | 0.184/0.184/0.000/0.184 |
| MPH=X6(VDD,A,AN) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNH=X7(AN,A,VSS) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPH=X8(AN,A,VDD) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |

### ss (no benchmark rate stated)

| device | a_high vgs/vgd/vds/any ns (share) | a_low vgs/vgd/vds/any ns (share) |
|---|---|---|
| MPH=X0(VDD,A,AN) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPO=X1(VDD,AN,X) | 0.080/0.000/0.000/0.080 | 0.190/0.190/0.000/0.190 |
| MNO=X2(X,AN,VSS) | 0.080/0.080/0.000/0.080 | 0.000/0.190/0.000/0.190 |
| MPH=X3(AN,A,VDD) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPH=X4(AN,A,VDD) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPO=X5(X,AN,VDD) | 0.000/0.080/0.000/0.080 | 0.190/0.190/0.000/0.190 |
| MPH=X6(VDD,A,AN) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNH=X7(AN,A,VSS) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPH=X8(AN,A,VDD) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |

