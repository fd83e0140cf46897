# Overstress: scarp_isolo_1

Magic-extracted netlist with parasitic caps; limits |Vgs|, |Vgd|, |Vds| <= 1.2 V for sg13_lv devices and 3.3 V for sg13_hv devices at DC (fail), transient peaks reported only.
The quasi-static column: the same sequence as one DC sweep (every source moved along the mode's path, each point continuing from the last: an infinitely slow edge), each held state judged as the DC.

| corner | mode | worst DC (device: quantity) | worst transient peak | quasi-static worst DC | static currents (uA) | result |
|---|---|---|---|---|---|---|
| tt | pass_high | X0(N,A,a_251_1268_h): vgs 1.200 V | MPO=X3(X,N,VDD): vds 1.244 V | X0(N,A,a_251_1268_h): vgs 1.200 V (state 1 of 1) | VDD -0.000, VDD@hold -0.000, VSS 0.000, VSS@hold 0.000, A -0.000, A@hold -0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| tt | pass_low | X0(N,A,a_251_1268_h): vgd 1.200 V | MNO=X7(X,N,VSS): vds 1.254 V | X0(N,A,a_251_1268_h): vgd 1.200 V (state 1 of 1) | VDD -0.000, VDD@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| tt | isolate | MNI=X1(VSS,ISO,ISOB): vgs 1.200 V | X0(N,A,a_251_1268_h): vgs 1.262 V | MNI=X1(VSS,ISO,ISOB): vgs 1.200 V (state 1 of 1) | VDD -0.000, VDD@hold -0.002, VSS 0.000, VSS@hold 0.001, A -0.000, A@hold 0.001, ISO -0.000, ISO@hold -0.000 | PASS |
| tt | a_floating | MNI=X1(VSS,ISO,ISOB): vgs 1.200 V | MNI=X1(VSS,ISO,ISOB): vds 1.256 V | MNI=X1(VSS,ISO,ISOB): vgs 1.200 V (state 1 of 1) | VDD -0.000, VDD@hold -0.002, VSS 0.000, VSS@hold 0.001, A 0.000, A@hold 0.001, ISO -0.000, ISO@hold -0.000 | PASS |
| ss | pass_high | X0(N,A,a_251_1268_h): vgs 1.080 V | MNO=X7(X,N,VSS): vgs 1.133 V | X0(N,A,a_251_1268_h): vgs 1.080 V (state 1 of 1) | VDD -0.001, VDD@hold -0.001, VSS 0.001, VSS@hold 0.001, A -0.000, A@hold -0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| ss | pass_low | X0(N,A,a_251_1268_h): vgd 1.080 V | MPB=X2(N,ISOB,VDD): vds 1.135 V | X0(N,A,a_251_1268_h): vgd 1.080 V (state 1 of 1) | VDD -0.001, VDD@hold -0.001, VSS 0.001, VSS@hold 0.001, A 0.000, A@hold 0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| ss | isolate | MNI=X1(VSS,ISO,ISOB): vgs 1.080 V | MNI=X1(VSS,ISO,ISOB): vds 1.153 V | MNI=X1(VSS,ISO,ISOB): vgs 1.080 V (state 1 of 1) | VDD -0.001, VDD@hold -0.003, VSS 0.001, VSS@hold 0.002, A -0.000, A@hold 0.001, ISO -0.000, ISO@hold -0.000 | PASS |
| ss | a_floating | MNI=X1(VSS,ISO,ISOB): vgs 1.080 V | MNI=X1(VSS,ISO,ISOB): vds 1.153 V | MNI=X1(VSS,ISO,ISOB): vgs 1.080 V (state 1 of 1) | VDD -0.001, VDD@hold -0.003, VSS 0.001, VSS@hold 0.003, A 0.000, A@hold 0.001, ISO -0.000, ISO@hold -0.000 | PASS |

## Per device (tt), DC / peak in V

| device | kind | pass_high DC vgs/vgd/vds | pass_low DC vgs/vgd/vds | isolate DC vgs/vgd/vds | a_floating DC vgs/vgd/vds | peak vgs/vgd/vds (all modes) |
|---|---|---|---|---|---|---|
| X0(N,A,a_251_1268_h) | lv | 1.20/1.20/0.00 | 0.00/1.20/1.20 | 0.17/0.00/0.17 | 0.07/0.60/0.67 | 1.26/1.25/1.23 |
| MNI=X1(VSS,ISO,ISOB) | lv | 1.20/0.00/1.20 | 1.20/0.00/1.20 | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.22/1.20/1.26 |
| MPB=X2(N,ISOB,VDD) | lv | 0.00/1.20/1.20 | 0.00/0.00/0.00 | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.20/1.25/1.25 |
| MPO=X3(X,N,VDD) | lv | 1.20/1.20/0.00 | 0.00/1.20/1.20 | 0.00/1.20/1.20 | 0.00/1.20/1.20 | 1.25/1.25/1.24 |
| X4(a_251_1268_h,ISOB,VSS) | lv | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 0.00/1.03/1.03 | 0.00/0.54/0.54 | 1.26/1.25/0.89 |
| MPA=X5(VDD,A,N) | lv | 1.20/0.00/1.20 | 1.20/1.20/0.00 | 0.00/0.00/0.00 | 0.60/0.60/0.00 | 1.25/1.20/1.25 |
| MPO=X6(VDD,N,X) | lv | 1.20/1.20/0.00 | 1.20/0.00/1.20 | 1.20/0.00/1.20 | 1.20/0.00/1.20 | 1.25/1.25/1.24 |
| MNO=X7(X,N,VSS) | lv | 0.00/1.20/1.20 | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.24/1.25/1.25 |
| MPI=X8(VDD,ISO,ISOB) | lv | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.20/0.00/1.20 | 1.20/0.00/1.20 | 1.22/1.20/1.20 |

## Stress time after each edge

Time each |Vgs| / |Vgd| / |Vds| stays above the device's limit after one input edge (worst edge of the mode), in ns, then the time any of the three is above it (the device's own stress time: overlaps count once, turns add up) and that as a share of the period at the benchmark rate. Reported, not failed (the DC values above are the pass/fail).

### tt (no benchmark rate stated)

| device | pass_high vgs/vgd/vds/any ns (share) | pass_low vgs/vgd/vds/any ns (share) | isolate vgs/vgd/vds/any ns (share) | a_floating vgs/vgd/vds/any ns (share) |
|---|---|---|---|---|
| X0(N,A,a_251_1268_h) | 0.000/0.000/0.062/0.062 | 0.000/0.000/0.000/0.000 | 0.060/0.050/0.000/0.060 | 0.000/0.000/0.000/0.000 |
| MNI=X1(VSS,ISO,ISOB) | 0.084/0.000/0.084/0.084 | 0.200/0.000/0.200/0.200 | 0.000/0.000/0.074/0.074 | 0.000/0.000/0.074/0.074 |
| MPB=X2(N,ISOB,VDD) | 0.000/0.000/0.000/0.000 | 0.000/0.074/0.074/0.074 | 0.000/0.074/0.050/0.114 | 0.000/0.000/0.000/0.000 |
| MPO=X3(X,N,VDD) | 0.000/0.074/0.060/0.124 | 0.074/0.074/0.000/0.074 | 0.050/0.050/0.000/0.050 | 0.000/0.000/0.000/0.000 |
| X4(a_251_1268_h,ISOB,VSS) | 0.084/0.030/0.000/0.084 | 0.200/0.284/0.000/0.284 | 0.074/0.074/0.000/0.074 | 0.074/0.068/0.000/0.074 |
| MPA=X5(VDD,A,N) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.074/0.074 | 0.050/0.000/0.050/0.050 | 0.000/0.000/0.000/0.000 |
| MPO=X6(VDD,N,X) | 0.074/0.000/0.060/0.124 | 0.074/0.074/0.000/0.074 | 0.050/0.050/0.000/0.050 | 0.000/0.000/0.000/0.000 |
| MNO=X7(X,N,VSS) | 0.074/0.074/0.000/0.074 | 0.000/0.074/0.070/0.134 | 0.000/0.050/0.060/0.110 | 0.000/0.000/0.030/0.030 |
| MPI=X8(VDD,ISO,ISOB) | 0.084/0.000/0.000/0.084 | 0.200/0.000/0.000/0.200 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |

### ss (no benchmark rate stated)

| device | pass_high vgs/vgd/vds/any ns (share) | pass_low vgs/vgd/vds/any ns (share) | isolate vgs/vgd/vds/any ns (share) | a_floating vgs/vgd/vds/any ns (share) |
|---|---|---|---|---|
| X0(N,A,a_251_1268_h) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNI=X1(VSS,ISO,ISOB) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPB=X2(N,ISOB,VDD) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPO=X3(X,N,VDD) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| X4(a_251_1268_h,ISOB,VSS) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPA=X5(VDD,A,N) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPO=X6(VDD,N,X) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNO=X7(X,N,VSS) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPI=X8(VDD,ISO,ISOB) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |

