# Overstress: scarp_isohi_1

Magic-extracted netlist with parasitic caps; limits |Vgs|, |Vgd|, |Vds| <= 1.2 V for sg13_lv devices and 3.3 V for sg13_hv devices at DC (fail), transient peaks reported only.

| corner | mode | worst DC (device: quantity) | worst transient peak | static currents (uA) | result |
|---|---|---|---|---|---|
| tt | pass_high | X0(M,A,N): vgs 1.200 V | X2(VSS,ISO,N): vgs 1.269 V | VDD -0.000, VDD@hold -0.000, VSS 0.000, VSS@hold 0.000, A -0.000, A@hold -0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| tt | pass_low | X0(M,A,N): vgs 1.200 V | X4(X,N,VSS): vds 1.251 V | VDD -0.000, VDD@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| tt | isolate | X1(X,N,VDD): vgs 1.200 V | X0(M,A,N): vgd 1.243 V | VDD -0.000, VDD@hold -0.002, VSS 0.000, VSS@hold 0.005, A 0.000, A@hold -0.001, ISO -0.000, ISO@hold -0.001 | PASS |
| tt | a_floating | X1(X,N,VDD): vgs 1.200 V | X1(X,N,VDD): vds 1.239 V | VDD -0.000, VDD@hold -0.002, VSS 0.000, VSS@hold 0.005, A -0.000, A@hold -0.001, ISO -0.000, ISO@hold -0.001 | PASS |
| ss | pass_high | X0(M,A,N): vgs 1.080 V | X2(VSS,ISO,N): vgs 1.161 V | VDD -0.001, VDD@hold -0.001, VSS 0.001, VSS@hold 0.001, A -0.000, A@hold -0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| ss | pass_low | X0(M,A,N): vgs 1.080 V | X1(X,N,VDD): vgs 1.134 V | VDD -0.001, VDD@hold -0.001, VSS 0.001, VSS@hold 0.001, A 0.000, A@hold 0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| ss | isolate | X1(X,N,VDD): vgs 1.080 V | X0(M,A,N): vgd 1.135 V | VDD -0.001, VDD@hold -0.003, VSS 0.001, VSS@hold 0.006, A 0.000, A@hold -0.002, ISO -0.000, ISO@hold -0.001 | PASS |
| ss | a_floating | X1(X,N,VDD): vgs 1.080 V | X1(X,N,VDD): vds 1.121 V | VDD -0.001, VDD@hold -0.003, VSS 0.001, VSS@hold 0.006, A -0.000, A@hold -0.002, ISO -0.000, ISO@hold -0.001 | PASS |

## Per device (tt), DC / peak in V

| device | kind | pass_high DC vgs/vgd/vds | pass_low DC vgs/vgd/vds | isolate DC vgs/vgd/vds | a_floating DC vgs/vgd/vds | peak vgs/vgd/vds (all modes) |
|---|---|---|---|---|---|---|
| X0(M,A,N) | lv | 1.20/0.00/1.20 | 1.20/1.20/0.00 | 0.00/0.19/0.19 | 0.60/0.08/0.68 | 1.24/1.24/1.22 |
| X1(X,N,VDD) | lv | 1.20/1.20/0.00 | 0.00/1.20/1.20 | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.24/1.27/1.25 |
| X2(VSS,ISO,N) | lv | 0.00/0.00/0.00 | 1.20/0.00/1.20 | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.27/1.20/1.27 |
| X3(VDD,ISO,M) | lv | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.01/0.00/1.01 | 0.52/0.00/0.52 | 1.23/1.20/0.87 |
| X4(X,N,VSS) | lv | 0.00/1.20/1.20 | 1.20/1.20/0.00 | 0.00/1.20/1.20 | 0.00/1.20/1.20 | 1.27/1.27/1.25 |
| X5(VDD,N,X) | lv | 1.20/1.20/0.00 | 1.20/0.00/1.20 | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.27/1.24/1.25 |
| X6(N,A,VSS) | lv | 1.20/1.20/0.00 | 0.00/1.20/1.20 | 0.00/0.00/0.00 | 0.60/0.60/0.00 | 1.20/1.24/1.27 |
| X7(N,A,M) | lv | 0.00/1.20/1.20 | 1.20/1.20/0.00 | 0.19/0.00/0.19 | 0.08/0.60/0.68 | 1.24/1.24/1.22 |
| X8(M,ISO,VDD) | lv | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 0.00/1.01/1.01 | 0.00/0.52/0.52 | 1.20/1.23/0.87 |
