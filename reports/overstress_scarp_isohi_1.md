# Overstress: scarp_isohi_1

Magic-extracted netlist with parasitic caps; limits |Vgs|, |Vgd|, |Vds| <= 1.2 V for sg13_lv devices and 3.3 V for sg13_hv devices at DC (fail), transient peaks reported only.
The quasi-static column: the same sequence as one DC sweep (every source moved along the mode's path, each point continuing from the last: an infinitely slow edge), each held state judged as the DC.

| corner | mode | worst DC (device: quantity) | worst transient peak | quasi-static worst DC | static currents (uA) | result |
|---|---|---|---|---|---|---|
| tt | pass_high | MPA=X0(M,A,N): vgs 1.200 V | MNB=X2(VSS,ISO,N): vgs 1.269 V | MPA=X0(M,A,N): vgs 1.200 V (state 1 of 1) | VDD -0.000, VDD@hold -0.000, VSS 0.000, VSS@hold 0.000, A -0.000, A@hold -0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| tt | pass_low | MPA=X0(M,A,N): vgs 1.200 V | MNO=X4(X,N,VSS): vds 1.251 V | MPA=X0(M,A,N): vgs 1.200 V (state 1 of 1) | VDD -0.000, VDD@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| tt | isolate | MPO=X1(X,N,VDD): vgs 1.200 V | MPA=X0(M,A,N): vgd 1.243 V | MPO=X1(X,N,VDD): vgs 1.200 V (state 1 of 1) | VDD -0.000, VDD@hold -0.002, VSS 0.000, VSS@hold 0.005, A 0.000, A@hold -0.001, ISO -0.000, ISO@hold -0.001 | PASS |
| tt | a_floating | MPO=X1(X,N,VDD): vgs 1.200 V | MPO=X1(X,N,VDD): vds 1.239 V | MPO=X1(X,N,VDD): vgs 1.200 V (state 1 of 1) | VDD -0.000, VDD@hold -0.002, VSS 0.000, VSS@hold 0.005, A -0.000, A@hold -0.001, ISO -0.000, ISO@hold -0.001 | PASS |
| ss | pass_high | MPA=X0(M,A,N): vgs 1.080 V | MNB=X2(VSS,ISO,N): vgs 1.161 V | MPA=X0(M,A,N): vgs 1.080 V (state 1 of 1) | VDD -0.001, VDD@hold -0.001, VSS 0.001, VSS@hold 0.001, A -0.000, A@hold -0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| ss | pass_low | MPA=X0(M,A,N): vgs 1.080 V | MPO=X1(X,N,VDD): vgs 1.134 V | MPA=X0(M,A,N): vgs 1.080 V (state 1 of 1) | VDD -0.001, VDD@hold -0.001, VSS 0.001, VSS@hold 0.001, A 0.000, A@hold 0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| ss | isolate | MPO=X1(X,N,VDD): vgs 1.080 V | MPA=X0(M,A,N): vgd 1.135 V | MPO=X1(X,N,VDD): vgs 1.080 V (state 1 of 1) | VDD -0.001, VDD@hold -0.003, VSS 0.001, VSS@hold 0.006, A 0.000, A@hold -0.002, ISO -0.000, ISO@hold -0.001 | PASS |
| ss | a_floating | MPO=X1(X,N,VDD): vgs 1.080 V | MPO=X1(X,N,VDD): vds 1.121 V | MPO=X1(X,N,VDD): vgs 1.080 V (state 1 of 1) | VDD -0.001, VDD@hold -0.003, VSS 0.001, VSS@hold 0.006, A -0.000, A@hold -0.002, ISO -0.000, ISO@hold -0.001 | PASS |

## Per device (tt), DC / peak in V

| device | kind | pass_high DC vgs/vgd/vds | pass_low DC vgs/vgd/vds | isolate DC vgs/vgd/vds | a_floating DC vgs/vgd/vds | peak vgs/vgd/vds (all modes) |
|---|---|---|---|---|---|---|
| MPA=X0(M,A,N) | lv | 1.20/0.00/1.20 | 1.20/1.20/0.00 | 0.00/0.19/0.19 | 0.60/0.08/0.68 | 1.24/1.24/1.22 |
| MPO=X1(X,N,VDD) | lv | 1.20/1.20/0.00 | 0.00/1.20/1.20 | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.24/1.27/1.25 |
| MNB=X2(VSS,ISO,N) | lv | 0.00/0.00/0.00 | 1.20/0.00/1.20 | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.27/1.20/1.27 |
| MPB=X3(VDD,ISO,M) | lv | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.01/0.00/1.01 | 0.52/0.00/0.52 | 1.23/1.20/0.87 |
| MNO=X4(X,N,VSS) | lv | 0.00/1.20/1.20 | 1.20/1.20/0.00 | 0.00/1.20/1.20 | 0.00/1.20/1.20 | 1.27/1.27/1.25 |
| MPO=X5(VDD,N,X) | lv | 1.20/1.20/0.00 | 1.20/0.00/1.20 | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.27/1.24/1.25 |
| MNA=X6(N,A,VSS) | lv | 1.20/1.20/0.00 | 0.00/1.20/1.20 | 0.00/0.00/0.00 | 0.60/0.60/0.00 | 1.20/1.24/1.27 |
| MPA=X7(N,A,M) | lv | 0.00/1.20/1.20 | 1.20/1.20/0.00 | 0.19/0.00/0.19 | 0.08/0.60/0.68 | 1.24/1.24/1.22 |
| MPB=X8(M,ISO,VDD) | lv | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 0.00/1.01/1.01 | 0.00/0.52/0.52 | 1.20/1.23/0.87 |

## Stress time after each edge

Time each |Vgs| / |Vgd| / |Vds| stays above the device's limit after one input edge (worst edge of the mode), in ns, then the time any of the three is above it (the device's own stress time: overlaps count once, turns add up) and that as a share of the period at the benchmark rate. Reported, not failed (the DC values above are the pass/fail).

### tt (no benchmark rate stated)

| device | pass_high vgs/vgd/vds/any ns (share) | pass_low vgs/vgd/vds/any ns (share) | isolate vgs/vgd/vds/any ns (share) | a_floating vgs/vgd/vds/any ns (share) |
|---|---|---|---|---|
| MPA=X0(M,A,N) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.048/0.048 | 0.074/0.084/0.000/0.084 | 0.000/0.000/0.000/0.000 |
| MPO=X1(X,N,VDD) | 0.000/0.074/0.070/0.134 | 0.074/0.074/0.000/0.074 | 0.000/0.074/0.070/0.134 | 0.000/0.000/0.060/0.060 |
| MNB=X2(VSS,ISO,N) | 0.074/0.000/0.074/0.074 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.074/0.074 | 0.000/0.000/0.000/0.000 |
| MPB=X3(VDD,ISO,M) | 0.104/0.015/0.000/0.119 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNO=X4(X,N,VSS) | 0.074/0.074/0.000/0.074 | 0.000/0.074/0.070/0.134 | 0.074/0.074/0.000/0.074 | 0.000/0.000/0.000/0.000 |
| MPO=X5(VDD,N,X) | 0.074/0.000/0.070/0.134 | 0.074/0.074/0.000/0.074 | 0.074/0.000/0.070/0.134 | 0.000/0.000/0.060/0.060 |
| MNA=X6(N,A,VSS) | 0.000/0.000/0.074/0.074 | 0.000/0.000/0.000/0.000 | 0.000/0.074/0.074/0.074 | 0.000/0.000/0.000/0.000 |
| MPA=X7(N,A,M) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.048/0.048 | 0.084/0.074/0.000/0.084 | 0.000/0.000/0.000/0.000 |
| MPB=X8(M,ISO,VDD) | 0.015/0.104/0.000/0.119 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |

### ss (no benchmark rate stated)

| device | pass_high vgs/vgd/vds/any ns (share) | pass_low vgs/vgd/vds/any ns (share) | isolate vgs/vgd/vds/any ns (share) | a_floating vgs/vgd/vds/any ns (share) |
|---|---|---|---|---|
| MPA=X0(M,A,N) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPO=X1(X,N,VDD) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNB=X2(VSS,ISO,N) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPB=X3(VDD,ISO,M) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNO=X4(X,N,VSS) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPO=X5(VDD,N,X) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MNA=X6(N,A,VSS) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPA=X7(N,A,M) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |
| MPB=X8(M,ISO,VDD) | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 | 0.000/0.000/0.000/0.000 |

