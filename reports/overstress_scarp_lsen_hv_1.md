# Overstress: scarp_lsen_hv_1

Magic-extracted netlist with parasitic caps; limits |Vgs|, |Vgd|, |Vds| <= 1.2 V for sg13_lv devices and 3.3 V for sg13_hv devices at DC (fail), transient peaks reported only.

| corner | mode | worst DC (device: quantity) | worst transient peak | static currents (uA) | result |
|---|---|---|---|---|---|
| tt | pass_high | X0(Q,P,VDDH): vgs 3.300 V | X11(X,P,VSS): vgs 3.430 V | VDD 0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000, EN 0.000, EN@hold -0.000 | PASS |
| tt | pass_low | X0(Q,P,VDDH): vgd 3.300 V | X9(VDDH,EN,P): vgs 3.697 V | VDD 0.000, VDD@hold 0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000, EN 0.000, EN@hold -0.000 | PASS |
| tt | disable | X7(VDDH,P,X): vgs 3.300 V | X0(Q,P,VDDH): vgs 3.381 V | VDD 0.000, VDD@hold -0.001, VDDH -0.000, VDDH@hold -0.005, VSS 0.000, VSS@hold 0.002, A 0.000, A@hold 0.001, EN 0.000, EN@hold 0.002 | PASS |
| tt | vdd_off | X3(N1,A,P): vgs 3.300 V | X6(A,VDD,Q): vgs 3.615 V | VDD 0.000, VDD@hold -0.001, VDDH -0.000, VDDH@hold -0.003, VSS 0.000, VSS@hold 0.001, A 0.000, A@hold 0.001, EN 0.000, EN@hold 0.002 | PASS |
| tt | vdd_off_ramped | X3(N1,A,P): vgs 3.300 V | X9(VDDH,EN,P): vgs 3.300 V | VDD 0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000, EN 0.000, EN@hold -0.000 | PASS |
| ss | pass_high | X0(Q,P,VDDH): vgs 3.000 V | X11(X,P,VSS): vgs 3.138 V | VDD -0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A -0.000, A@hold -0.000, EN 0.000, EN@hold -0.000 | PASS |
| ss | pass_low | X0(Q,P,VDDH): vgd 3.000 V | X0(Q,P,VDDH): vgs 3.349 V | VDD -0.000, VDD@hold 0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000, EN 0.000, EN@hold -0.000 | PASS |
| ss | disable | X7(VDDH,P,X): vgs 3.000 V | X0(Q,P,VDDH): vgs 3.125 V | VDD -0.000, VDD@hold -0.002, VDDH -0.000, VDDH@hold -0.006, VSS 0.000, VSS@hold 0.003, A -0.000, A@hold 0.002, EN 0.000, EN@hold 0.003 | PASS |
| ss | vdd_off | X3(N1,A,P): vgs 3.000 V | X3(N1,A,P): vds 3.285 V | VDD 0.000, VDD@hold -0.001, VDDH -0.000, VDDH@hold -0.005, VSS 0.000, VSS@hold 0.001, A 0.000, A@hold 0.002, EN 0.000, EN@hold 0.003 | PASS |
| ss | vdd_off_ramped | X3(N1,A,P): vgs 3.000 V | X9(VDDH,EN,P): vgd 3.000 V | VDD 0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000, EN 0.000, EN@hold -0.000 | PASS |

## Per device (tt), DC / peak in V

| device | kind | pass_high DC vgs/vgd/vds | pass_low DC vgs/vgd/vds | disable DC vgs/vgd/vds | vdd_off DC vgs/vgd/vds | vdd_off_ramped DC vgs/vgd/vds | peak vgs/vgd/vds (all modes) |
|---|---|---|---|---|---|---|---|
| X0(Q,P,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 0.00/0.02/0.02 | 0.00/2.88/2.88 | 0.00/2.88/2.88 | 3.70/3.40/3.30 |
| X1(N1,EN,VSS) | hv | 3.30/3.30/0.00 | 3.30/3.30/0.00 | 0.00/0.98/0.98 | 0.00/0.06/0.06 | 0.00/0.06/0.06 | 3.30/3.33/0.67 |
| X2(VSS,EN,N1) | hv | 3.30/3.30/0.00 | 3.30/3.30/0.00 | 0.98/0.00/0.98 | 0.06/0.00/0.06 | 0.06/0.00/0.06 | 3.33/3.30/0.67 |
| X3(N1,A,P) | hv | 1.20/1.20/0.00 | 3.30/0.00/3.30 | 2.10/0.22/2.32 | 3.30/0.06/3.24 | 3.30/0.06/3.24 | 3.30/1.37/3.59 |
| X4(VDDH,Q,P) | hv | 3.30/0.00/3.30 | 3.30/3.30/0.00 | 0.02/0.02/0.00 | 2.88/2.88/0.00 | 2.88/2.88/0.00 | 3.40/3.30/3.70 |
| X5(N1,EN,VSS) | hv | 3.30/3.30/0.00 | 3.30/3.30/0.00 | 0.00/0.98/0.98 | 0.00/0.06/0.06 | 0.00/0.06/0.06 | 3.30/3.33/0.67 |
| X6(A,VDD,Q) | hv | 2.10/0.00/2.10 | 1.20/1.20/0.00 | 2.08/0.00/2.08 | 0.42/0.00/0.42 | 0.42/0.00/0.42 | 3.61/1.20/3.61 |
| X7(VDDH,P,X) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.30/0.00/3.30 | 3.30/0.00/3.30 | 3.30/0.00/3.30 | 3.68/3.70/3.33 |
| X8(P,A,N1) | hv | 1.20/1.20/0.00 | 0.00/3.30/3.30 | 0.22/2.10/2.32 | 0.06/3.30/3.24 | 0.06/3.30/3.24 | 1.37/3.30/3.59 |
| X9(VDDH,EN,P) | hv | 3.30/0.00/3.30 | 0.00/0.00/0.00 | 3.30/3.30/0.00 | 3.30/3.30/0.00 | 3.30/3.30/0.00 | 3.70/3.30/3.70 |
| X10(Q,VDD,A) | hv | 0.00/2.10/2.10 | 1.20/1.20/0.00 | 0.00/2.08/2.08 | 0.00/0.42/0.42 | 0.00/0.42/0.42 | 1.20/3.61/3.61 |
| X11(X,P,VSS) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.30/3.30/0.00 | 3.30/3.30/0.00 | 3.30/3.30/0.00 | 3.43/3.68/3.35 |
| X12(A,VDD,Q) | hv | 2.10/0.00/2.10 | 1.20/1.20/0.00 | 2.08/0.00/2.08 | 0.42/0.00/0.42 | 0.42/0.00/0.42 | 3.61/1.20/3.61 |
| X13(X,P,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 0.00/3.30/3.30 | 0.00/3.30/3.30 | 0.00/3.30/3.30 | 3.70/3.68/3.33 |
| X14(VSS,P,X) | hv | 3.30/0.00/3.30 | 3.30/3.30/0.00 | 3.30/3.30/0.00 | 3.30/3.30/0.00 | 3.30/3.30/0.00 | 3.68/3.43/3.35 |
| X15(N1,A,P) | hv | 1.20/1.20/0.00 | 3.30/0.00/3.30 | 2.10/0.22/2.32 | 3.30/0.06/3.24 | 3.30/0.06/3.24 | 3.30/1.37/3.59 |
| X16(Q,VDD,A) | hv | 0.00/2.10/2.10 | 1.20/1.20/0.00 | 0.00/2.08/2.08 | 0.00/0.42/0.42 | 0.00/0.42/0.42 | 1.20/3.61/3.61 |
| X17(P,A,N1) | hv | 1.20/1.20/0.00 | 0.00/3.30/3.30 | 0.22/2.10/2.32 | 0.06/3.30/3.24 | 0.06/3.30/3.24 | 1.37/3.30/3.59 |
| X18(VSS,EN,N1) | hv | 3.30/3.30/0.00 | 3.30/3.30/0.00 | 0.98/0.00/0.98 | 0.06/0.00/0.06 | 0.06/0.00/0.06 | 3.33/3.30/0.67 |
