# Overstress: scarp_lsup_hv_2

Magic-extracted netlist with parasitic caps; limits |Vgs|, |Vgd|, |Vds| <= 1.2 V for sg13_lv devices and 3.3 V for sg13_hv devices at DC (fail), transient peaks reported only.
The quasi-static column: the same sequence as one DC sweep (every source moved along the mode's path, each point continuing from the last: an infinitely slow edge), each held state judged as the DC.

| corner | mode | worst DC (device: quantity) | worst transient peak | quasi-static worst DC | static currents (uA) | result |
|---|---|---|---|---|---|---|
| tt | a_high | MPA=X0(VDDH,Q,P): vgs 3.300 V | MNA=X2(P,A,VSS): vds 3.404 V | MPA=X0(VDDH,Q,P): vgs 3.300 V (state 1 of 1) | VDD -0.000, VDD@hold 0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |
| tt | a_low | MPA=X0(VDDH,Q,P): vgs 3.300 V | MPA=X0(VDDH,Q,P): vds 3.658 V | MPA=X0(VDDH,Q,P): vgs 3.300 V (state 1 of 1) | VDD -0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |
| ss | a_high | MPA=X0(VDDH,Q,P): vgs 3.000 V | MNA=X2(P,A,VSS): vds 3.116 V | MPA=X0(VDDH,Q,P): vgs 3.000 V (state 1 of 1) | VDD 0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A -0.000, A@hold -0.000 | PASS |
| ss | a_low | MPA=X0(VDDH,Q,P): vgs 3.000 V | MPA=X0(VDDH,Q,P): vds 3.339 V | MPA=X0(VDDH,Q,P): vgs 3.000 V (state 1 of 1) | VDD 0.000, VDD@hold 0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |

## Per device (tt), DC / peak in V

| device | kind | a_high DC vgs/vgd/vds | a_low DC vgs/vgd/vds | peak vgs/vgd/vds (all modes) |
|---|---|---|---|---|
| MPA=X0(VDDH,Q,P) | hv | 3.30/0.00/3.30 | 3.30/3.30/0.00 | 3.43/3.30/3.66 |
| MNB=X1(A,VDD,Q) | hv | 2.10/0.00/2.10 | 1.20/1.20/0.00 | 2.10/1.20/2.89 |
| MNA=X2(P,A,VSS) | hv | 1.20/1.20/0.00 | 0.00/3.30/3.30 | 1.20/3.30/3.40 |
| MPO=X3(X,P,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.66/3.64/3.36 |
| MNB=X4(Q,VDD,A) | hv | 0.00/2.10/2.10 | 1.20/1.20/0.00 | 1.20/2.10/2.89 |
| MNA=X5(P,A,VSS) | hv | 1.20/1.20/0.00 | 0.00/3.30/3.30 | 1.20/3.30/3.40 |
| MPB=X6(Q,P,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.66/3.43/3.30 |
| MNA=X7(VSS,A,P) | hv | 1.20/1.20/0.00 | 3.30/0.00/3.30 | 3.30/1.20/3.40 |
| MNA=X8(VSS,A,P) | hv | 1.20/1.20/0.00 | 3.30/0.00/3.30 | 3.30/1.20/3.40 |
| MNB=X9(Q,VDD,A) | hv | 0.00/2.10/2.10 | 1.20/1.20/0.00 | 1.20/2.10/2.89 |
| MNB=X10(A,VDD,Q) | hv | 2.10/0.00/2.10 | 1.20/1.20/0.00 | 2.10/1.20/2.89 |
| MPA=X11(P,Q,VDDH) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.30/3.43/3.66 |
| MNO=X12(X,P,VSS) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.40/3.64/3.38 |
| MPO=X13(VDDH,P,X) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.64/3.66/3.36 |

## Stress time after each edge

Time each |Vgs| / |Vgd| / |Vds| stays above the device's limit after one input edge (worst edge of the mode), in ns, then the time any of the three is above it (the device's own stress time: overlaps count once, turns add up) and that as a share of the period at the benchmark rate. Reported, not failed (the DC values above are the pass/fail).

### tt (no benchmark rate stated)

| device | a_high vgs/vgd/vds/any ns (share) | a_low vgs/vgd/vds/any ns (share) |
|---|---|---|
| MPA=X0(VDDH,Q,P) | 0.006/0.000/0.000/0.006 | 0.094/0.000/0.184/0.184 |
| MNB=X1(A,VDD,Q) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNA=X2(P,A,VSS) | 0.000/0.000/0.084/0.084 | 0.000/0.000/0.000/0.000 |
| MPO=X3(X,P,VDDH) | 0.000/0.084/0.120/0.194 | 0.184/0.184/0.000/0.184 |
| MNB=X4(Q,VDD,A) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNA=X5(P,A,VSS) | 0.000/0.000/0.084/0.084 | 0.000/0.000/0.000/0.000 |
| MPB=X6(Q,P,VDDH) | 0.000/0.006/0.000/0.006 | 0.184/0.094/0.000/0.184 |
| MNA=X7(VSS,A,P) | 0.000/0.000/0.084/0.084 | 0.000/0.000/0.000/0.000 |
| MNA=X8(VSS,A,P) | 0.000/0.000/0.084/0.084 | 0.000/0.000/0.000/0.000 |
| MNB=X9(Q,VDD,A) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNB=X10(A,VDD,Q) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPA=X11(P,Q,VDDH) | 0.000/0.006/0.000/0.006 | 0.000/0.094/0.184/0.184 |
| MNO=X12(X,P,VSS) | 0.084/0.084/0.000/0.084 | 0.000/0.184/0.110/0.274 |
| MPO=X13(VDDH,P,X) | 0.084/0.000/0.120/0.194 | 0.184/0.184/0.000/0.184 |

### ss (no benchmark rate stated)

| device | a_high vgs/vgd/vds/any ns (share) | a_low vgs/vgd/vds/any ns (share) |
|---|---|---|
| MPA=X0(VDDH,Q,P) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.098/0.098 |
| MNB=X1(A,VDD,Q) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNA=X2(P,A,VSS) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPO=X3(X,P,VDDH) | 0.000/0.000/0.000/0.000 | 0.098/0.060/0.000/0.098 |
| MNB=X4(Q,VDD,A) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNA=X5(P,A,VSS) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPB=X6(Q,P,VDDH) | 0.000/0.000/0.000/0.000 | 0.098/0.000/0.000/0.098 |
| MNA=X7(VSS,A,P) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNA=X8(VSS,A,P) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNB=X9(Q,VDD,A) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNB=X10(A,VDD,Q) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPA=X11(P,Q,VDDH) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.098/0.098 |
| MNO=X12(X,P,VSS) | 0.000/0.000/0.000/0.000 | 0.000/0.060/0.000/0.060 |
| MPO=X13(VDDH,P,X) | 0.000/0.000/0.000/0.000 | 0.060/0.098/0.000/0.098 |

