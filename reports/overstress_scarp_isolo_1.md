# Overstress: scarp_isolo_1

Magic-extracted netlist with parasitic caps; limits |Vgs|, |Vgd|, |Vds| <= 1.2 V for sg13_lv devices and 3.3 V for sg13_hv devices at DC (fail), transient peaks reported only.

| corner | mode | worst DC (device: quantity) | worst transient peak | static currents (uA) | result |
|---|---|---|---|---|---|
| tt | pass_high | X0(N,A,a_251_1268_h): vgs 1.200 V | X3(X,N,VDD): vds 1.244 V | VDD -0.000, VDD@hold -0.000, VSS 0.000, VSS@hold 0.000, A -0.000, A@hold -0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| tt | pass_low | X0(N,A,a_251_1268_h): vgd 1.200 V | X7(X,N,VSS): vds 1.254 V | VDD -0.000, VDD@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| tt | isolate | X1(VSS,ISO,ISOB): vgs 1.200 V | X0(N,A,a_251_1268_h): vgs 1.262 V | VDD -0.000, VDD@hold -0.002, VSS 0.000, VSS@hold 0.001, A -0.000, A@hold 0.001, ISO -0.000, ISO@hold -0.000 | PASS |
| tt | a_floating | X1(VSS,ISO,ISOB): vgs 1.200 V | X1(VSS,ISO,ISOB): vds 1.256 V | VDD -0.000, VDD@hold -0.002, VSS 0.000, VSS@hold 0.001, A 0.000, A@hold 0.001, ISO -0.000, ISO@hold -0.000 | PASS |
| ss | pass_high | X0(N,A,a_251_1268_h): vgs 1.080 V | X7(X,N,VSS): vgs 1.133 V | VDD -0.001, VDD@hold -0.001, VSS 0.001, VSS@hold 0.001, A -0.000, A@hold -0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| ss | pass_low | X0(N,A,a_251_1268_h): vgd 1.080 V | X2(N,ISOB,VDD): vds 1.135 V | VDD -0.001, VDD@hold -0.001, VSS 0.001, VSS@hold 0.001, A 0.000, A@hold 0.000, ISO 0.000, ISO@hold 0.000 | PASS |
| ss | isolate | X1(VSS,ISO,ISOB): vgs 1.080 V | X1(VSS,ISO,ISOB): vds 1.153 V | VDD -0.001, VDD@hold -0.003, VSS 0.001, VSS@hold 0.002, A -0.000, A@hold 0.001, ISO -0.000, ISO@hold -0.000 | PASS |
| ss | a_floating | X1(VSS,ISO,ISOB): vgs 1.080 V | X1(VSS,ISO,ISOB): vds 1.153 V | VDD -0.001, VDD@hold -0.003, VSS 0.001, VSS@hold 0.003, A 0.000, A@hold 0.001, ISO -0.000, ISO@hold -0.000 | PASS |

## Per device (tt), DC / peak in V

| device | kind | pass_high DC vgs/vgd/vds | pass_low DC vgs/vgd/vds | isolate DC vgs/vgd/vds | a_floating DC vgs/vgd/vds | peak vgs/vgd/vds (all modes) |
|---|---|---|---|---|---|---|
| X0(N,A,a_251_1268_h) | lv | 1.20/1.20/0.00 | 0.00/1.20/1.20 | 0.17/0.00/0.17 | 0.07/0.60/0.67 | 1.26/1.25/1.23 |
| X1(VSS,ISO,ISOB) | lv | 1.20/0.00/1.20 | 1.20/0.00/1.20 | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.22/1.20/1.26 |
| X2(N,ISOB,VDD) | lv | 0.00/1.20/1.20 | 0.00/0.00/0.00 | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.20/1.25/1.25 |
| X3(X,N,VDD) | lv | 1.20/1.20/0.00 | 0.00/1.20/1.20 | 0.00/1.20/1.20 | 0.00/1.20/1.20 | 1.25/1.25/1.24 |
| X4(a_251_1268_h,ISOB,VSS) | lv | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 0.00/1.03/1.03 | 0.00/0.54/0.54 | 1.26/1.25/0.89 |
| X5(VDD,A,N) | lv | 1.20/0.00/1.20 | 1.20/1.20/0.00 | 0.00/0.00/0.00 | 0.60/0.60/0.00 | 1.25/1.20/1.25 |
| X6(VDD,N,X) | lv | 1.20/1.20/0.00 | 1.20/0.00/1.20 | 1.20/0.00/1.20 | 1.20/0.00/1.20 | 1.25/1.25/1.24 |
| X7(X,N,VSS) | lv | 0.00/1.20/1.20 | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.24/1.25/1.25 |
| X8(VDD,ISO,ISOB) | lv | 1.20/1.20/0.00 | 1.20/1.20/0.00 | 1.20/0.00/1.20 | 1.20/0.00/1.20 | 1.22/1.20/1.20 |
