# Overstress: scarp_lsup_hv_2

Magic-extracted netlist with parasitic caps; limits |Vgs|, |Vgd|, |Vds| <= 1.2 V for sg13_lv devices and 3.3 V for sg13_hv devices at DC (fail), transient peaks reported only.

| corner | mode | worst DC (device: quantity) | worst transient peak | static currents (uA) | result |
|---|---|---|---|---|---|
| tt | a_high | X0(VDDH,P,X): vgs 3.300 V | X1(X,P,VSS): vgs 3.403 V | VDD 0.000, VDD@hold 0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |
| tt | a_low | X0(VDDH,P,X): vgs 3.300 V | X0(VDDH,P,X): vgd 3.645 V | VDD 0.000, VDD@hold 0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |
| ss | a_high | X0(VDDH,P,X): vgs 3.000 V | X1(X,P,VSS): vgs 3.104 V | VDD -0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A -0.000, A@hold -0.000 | PASS |
| ss | a_low | X0(VDDH,P,X): vgs 3.000 V | X0(VDDH,P,X): vgd 3.296 V | VDD -0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |

## Per device (tt), DC / peak in V

| device | kind | a_high DC vgs/vgd/vds | a_low DC vgs/vgd/vds | peak vgs/vgd/vds (all modes) |
|---|---|---|---|---|
| X0(VDDH,P,X) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.63/3.65/3.33 |
| X1(X,P,VSS) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.40/3.63/3.33 |
| X2(X,P,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.65/3.63/3.33 |
| X3(Q,P,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.65/3.33/3.30 |
| X4(P,A,VSS) | hv | 1.20/1.20/0.00 | 0.00/3.30/3.30 | 1.20/3.30/3.40 |
| X5(VSS,P,X) | hv | 3.30/0.00/3.30 | 3.30/3.30/0.00 | 3.63/3.40/3.33 |
| X6(VDDH,P,X) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.63/3.65/3.33 |
| X7(VSS,A,P) | hv | 1.20/1.20/0.00 | 3.30/0.00/3.30 | 3.30/1.20/3.40 |
| X8(P,Q,VDDH) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.30/3.33/3.65 |
| X9(X,P,VSS) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.40/3.63/3.33 |
| X10(VSS,A,P) | hv | 1.20/1.20/0.00 | 3.30/0.00/3.30 | 3.30/1.20/3.40 |
| X11(A,VDD,Q) | hv | 2.10/0.00/2.10 | 1.20/1.20/0.00 | 2.10/1.20/2.91 |
| X12(Q,VDD,A) | hv | 0.00/2.10/2.10 | 1.20/1.20/0.00 | 1.20/2.10/2.91 |
| X13(P,A,VSS) | hv | 1.20/1.20/0.00 | 0.00/3.30/3.30 | 1.20/3.30/3.40 |
| X14(VSS,P,X) | hv | 3.30/0.00/3.30 | 3.30/3.30/0.00 | 3.63/3.40/3.33 |
| X15(A,VDD,Q) | hv | 2.10/0.00/2.10 | 1.20/1.20/0.00 | 2.10/1.20/2.91 |
| X16(X,P,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.65/3.63/3.33 |
| X17(Q,VDD,A) | hv | 0.00/2.10/2.10 | 1.20/1.20/0.00 | 1.20/2.10/2.91 |
