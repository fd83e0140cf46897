# Overstress: scarp_lsup_hv_4

Magic-extracted netlist with parasitic caps; limits |Vgs|, |Vgd|, |Vds| <= 1.2 V for sg13_lv devices and 3.3 V for sg13_hv devices at DC (fail), transient peaks reported only.
The quasi-static column: the same sequence as one DC sweep (every source moved along the mode's path, each point continuing from the last: an infinitely slow edge), each held state judged as the DC.

| corner | mode | worst DC (device: quantity) | worst transient peak | quasi-static worst DC | static currents (uA) | result |
|---|---|---|---|---|---|---|
| tt | a_high | MPA=X1(VDDH,Q,P): vgs 3.300 V | MNO=X2(X,P,VSS): vgs 3.405 V | MPA=X1(VDDH,Q,P): vgs 3.300 V (state 1 of 1) | VDD -0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |
| tt | a_low | MPA=X1(VDDH,Q,P): vgs 3.300 V | MPA=X1(VDDH,Q,P): vds 3.639 V | MPA=X1(VDDH,Q,P): vgs 3.300 V (state 1 of 1) | VDD -0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |
| ss | a_high | MPA=X1(VDDH,Q,P): vgs 3.000 V | MNO=X2(X,P,VSS): vgs 3.121 V | MPA=X1(VDDH,Q,P): vgs 3.000 V (state 1 of 1) | VDD -0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A -0.000, A@hold -0.000 | PASS |
| ss | a_low | MPA=X1(VDDH,Q,P): vgs 3.000 V | MPA=X1(VDDH,Q,P): vds 3.328 V | MPA=X1(VDDH,Q,P): vgs 3.000 V (state 1 of 1) | VDD -0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |

## Per device (tt), DC / peak in V

| device | kind | a_high DC vgs/vgd/vds | a_low DC vgs/vgd/vds | peak vgs/vgd/vds (all modes) |
|---|---|---|---|---|
| MNB=X0(A,VDD,Q) | hv | 2.10/0.00/2.10 | 1.20/1.20/0.00 | 2.10/1.20/2.88 |
| MPA=X1(VDDH,Q,P) | hv | 3.30/0.00/3.30 | 3.30/3.30/0.00 | 3.43/3.30/3.64 |
| MNO=X2(X,P,VSS) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.41/3.62/3.37 |
| MPO=X3(X,P,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.64/3.62/3.36 |
| MNA=X4(P,A,VSS) | hv | 1.20/1.20/0.00 | 0.00/3.30/3.30 | 1.20/3.30/3.41 |
| MNB=X5(A,VDD,Q) | hv | 2.10/0.00/2.10 | 1.20/1.20/0.00 | 2.10/1.20/2.88 |
| MPB=X6(Q,P,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.64/3.43/3.30 |
| MNA=X7(P,A,VSS) | hv | 1.20/1.20/0.00 | 0.00/3.30/3.30 | 1.20/3.30/3.41 |
| MNA=X8(VSS,A,P) | hv | 1.20/1.20/0.00 | 3.30/0.00/3.30 | 3.30/1.20/3.41 |
| MNB=X9(Q,VDD,A) | hv | 0.00/2.10/2.10 | 1.20/1.20/0.00 | 1.20/2.10/2.88 |
| MNB=X10(Q,VDD,A) | hv | 0.00/2.10/2.10 | 1.20/1.20/0.00 | 1.20/2.10/2.88 |
| MNO=X11(VSS,P,X) | hv | 3.30/0.00/3.30 | 3.30/3.30/0.00 | 3.62/3.41/3.37 |
| MPA=X12(P,Q,VDDH) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.30/3.43/3.64 |
| MNA=X13(P,A,VSS) | hv | 1.20/1.20/0.00 | 0.00/3.30/3.30 | 1.20/3.30/3.41 |
| MPO=X14(VDDH,P,X) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.62/3.64/3.36 |
| MNB=X15(A,VDD,Q) | hv | 2.10/0.00/2.10 | 1.20/1.20/0.00 | 2.10/1.20/2.88 |
| MNA=X16(VSS,A,P) | hv | 1.20/1.20/0.00 | 3.30/0.00/3.30 | 3.30/1.20/3.41 |
| MPO=X17(VDDH,P,X) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.62/3.64/3.36 |
| MNA=X18(VSS,A,P) | hv | 1.20/1.20/0.00 | 3.30/0.00/3.30 | 3.30/1.20/3.41 |
| MNB=X19(Q,VDD,A) | hv | 0.00/2.10/2.10 | 1.20/1.20/0.00 | 1.20/2.10/2.88 |
| MPA=X20(P,Q,VDDH) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.30/3.43/3.64 |
| MPA=X21(VDDH,Q,P) | hv | 3.30/0.00/3.30 | 3.30/3.30/0.00 | 3.43/3.30/3.64 |
| MNA=X22(VSS,A,P) | hv | 1.20/1.20/0.00 | 3.30/0.00/3.30 | 3.30/1.20/3.41 |
| MPO=X23(X,P,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.64/3.62/3.36 |
| MNA=X24(P,A,VSS) | hv | 1.20/1.20/0.00 | 0.00/3.30/3.30 | 1.20/3.30/3.41 |

## Stress time after each edge

Time each |Vgs| / |Vgd| / |Vds| stays above the device's limit after one input edge (worst edge of the mode), in ns, and the worst of the three as a share of the period at the benchmark rate. Reported, not failed (the DC values above are the pass/fail).

### tt (no benchmark rate stated)

| device | a_high vgs/vgd/vds ns (share) | a_low vgs/vgd/vds ns (share) |
|---|---|---|
| MNB=X0(A,VDD,Q) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MPA=X1(VDDH,Q,P) | 0.004/0.000/0.000 | 0.094/0.000/0.174 |
| MNO=X2(X,P,VSS) | 0.084/0.084/0.000 | 0.000/0.184/0.110 |
| MPO=X3(X,P,VDDH) | 0.000/0.084/0.110 | 0.174/0.184/0.000 |
| MNA=X4(P,A,VSS) | 0.000/0.000/0.084 | 0.000/0.000/0.000 |
| MNB=X5(A,VDD,Q) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MPB=X6(Q,P,VDDH) | 0.000/0.004/0.000 | 0.174/0.094/0.000 |
| MNA=X7(P,A,VSS) | 0.000/0.000/0.084 | 0.000/0.000/0.000 |
| MNA=X8(VSS,A,P) | 0.000/0.000/0.084 | 0.000/0.000/0.000 |
| MNB=X9(Q,VDD,A) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MNB=X10(Q,VDD,A) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MNO=X11(VSS,P,X) | 0.084/0.084/0.000 | 0.184/0.000/0.110 |
| MPA=X12(P,Q,VDDH) | 0.000/0.004/0.000 | 0.000/0.094/0.174 |
| MNA=X13(P,A,VSS) | 0.000/0.000/0.084 | 0.000/0.000/0.000 |
| MPO=X14(VDDH,P,X) | 0.084/0.000/0.110 | 0.184/0.174/0.000 |
| MNB=X15(A,VDD,Q) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MNA=X16(VSS,A,P) | 0.000/0.000/0.084 | 0.000/0.000/0.000 |
| MPO=X17(VDDH,P,X) | 0.084/0.000/0.110 | 0.184/0.174/0.000 |
| MNA=X18(VSS,A,P) | 0.000/0.000/0.084 | 0.000/0.000/0.000 |
| MNB=X19(Q,VDD,A) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MPA=X20(P,Q,VDDH) | 0.000/0.004/0.000 | 0.000/0.094/0.174 |
| MPA=X21(VDDH,Q,P) | 0.004/0.000/0.000 | 0.094/0.000/0.174 |
| MNA=X22(VSS,A,P) | 0.000/0.000/0.084 | 0.000/0.000/0.000 |
| MPO=X23(X,P,VDDH) | 0.000/0.084/0.110 | 0.174/0.184/0.000 |
| MNA=X24(P,A,VSS) | 0.000/0.000/0.084 | 0.000/0.000/0.000 |

### ss (no benchmark rate stated)

| device | a_high vgs/vgd/vds ns (share) | a_low vgs/vgd/vds ns (share) |
|---|---|---|
| MNB=X0(A,VDD,Q) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MPA=X1(VDDH,Q,P) | 0.000/0.000/0.000 | 0.000/0.000/0.088 |
| MNO=X2(X,P,VSS) | 0.000/0.000/0.000 | 0.000/0.050/0.000 |
| MPO=X3(X,P,VDDH) | 0.000/0.000/0.000 | 0.088/0.050/0.000 |
| MNA=X4(P,A,VSS) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MNB=X5(A,VDD,Q) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MPB=X6(Q,P,VDDH) | 0.000/0.000/0.000 | 0.088/0.000/0.000 |
| MNA=X7(P,A,VSS) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MNA=X8(VSS,A,P) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MNB=X9(Q,VDD,A) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MNB=X10(Q,VDD,A) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MNO=X11(VSS,P,X) | 0.000/0.000/0.000 | 0.050/0.000/0.000 |
| MPA=X12(P,Q,VDDH) | 0.000/0.000/0.000 | 0.000/0.000/0.088 |
| MNA=X13(P,A,VSS) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MPO=X14(VDDH,P,X) | 0.000/0.000/0.000 | 0.050/0.088/0.000 |
| MNB=X15(A,VDD,Q) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MNA=X16(VSS,A,P) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MPO=X17(VDDH,P,X) | 0.000/0.000/0.000 | 0.050/0.088/0.000 |
| MNA=X18(VSS,A,P) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MNB=X19(Q,VDD,A) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MPA=X20(P,Q,VDDH) | 0.000/0.000/0.000 | 0.000/0.000/0.088 |
| MPA=X21(VDDH,Q,P) | 0.000/0.000/0.000 | 0.000/0.000/0.088 |
| MNA=X22(VSS,A,P) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |
| MPO=X23(X,P,VDDH) | 0.000/0.000/0.000 | 0.088/0.050/0.000 |
| MNA=X24(P,A,VSS) | 0.000/0.000/0.000 | 0.000/0.000/0.000 |

