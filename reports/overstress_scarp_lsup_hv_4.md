# Overstress: scarp_lsup_hv_4

Magic-extracted netlist with parasitic caps; limits |Vgs|, |Vgd|, |Vds| <= 1.2 V for sg13_lv devices and 3.3 V for sg13_hv devices at DC (fail), transient peaks reported only.

| corner | mode | worst DC (device: quantity) | worst transient peak | static currents (uA) | result |
|---|---|---|---|---|---|
| tt | a_high | X1(X,QB,VDDH): vgs 3.300 V | X0(VSS,A,P): vds 3.490 V | VDD 0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |
| tt | a_low | X0(VSS,A,P): vgs 3.300 V | X15(P,Q,VDDH): vds 3.791 V | VDD 0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |
| ss | a_high | X1(X,QB,VDDH): vgs 3.000 V | X0(VSS,A,P): vds 3.223 V | VDD -0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A -0.000, A@hold -0.000 | PASS |
| ss | a_low | X0(VSS,A,P): vgs 3.000 V | X15(P,Q,VDDH): vds 3.451 V | VDD -0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |

## Per device (tt), DC / peak in V

| device | kind | a_high DC vgs/vgd/vds | a_low DC vgs/vgd/vds | peak vgs/vgd/vds (all modes) |
|---|---|---|---|---|
| X0(VSS,A,P) | hv | 1.20/1.20/0.00 | 3.30/0.00/3.30 | 3.30/1.20/3.49 |
| X1(X,QB,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.34/3.34/3.32 |
| X2(VSS,A,P) | hv | 1.20/1.20/0.00 | 3.30/0.00/3.30 | 3.30/1.20/3.49 |
| X3(P,A,VSS) | hv | 1.20/1.20/0.00 | 0.00/3.30/3.30 | 1.20/3.30/3.49 |
| X4(VSS,QB,X) | hv | 3.30/0.00/3.30 | 3.30/3.30/0.00 | 3.34/3.33/3.34 |
| X5(X,QB,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.34/3.34/3.32 |
| X6(A,VDD,Q) | hv | 2.10/0.00/2.10 | 1.20/1.20/0.00 | 2.10/1.20/2.95 |
| X7(X,QB,VSS) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.33/3.34/3.34 |
| X8(Q,VDD,A) | hv | 0.00/2.10/2.10 | 1.20/1.20/0.00 | 1.20/2.10/2.95 |
| X9(VDDH,QB,X) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.34/3.34/3.32 |
| X10(A,VDD,Q) | hv | 2.10/0.00/2.10 | 1.20/1.20/0.00 | 2.10/1.20/2.95 |
| X11(VDDH,QB,X) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.34/3.34/3.32 |
| X12(QB,Q,VSS) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.30/3.30/3.33 |
| X13(Q,VDD,A) | hv | 0.00/2.10/2.10 | 1.20/1.20/0.00 | 1.20/2.10/2.95 |
| X14(X,QB,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.34/3.34/3.32 |
| X15(P,Q,VDDH) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.30/3.48/3.79 |
| X16(X,QB,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.34/3.34/3.32 |
| X17(VSS,Q,QB) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.30/3.30/3.33 |
| X18(VDDH,Q,QB) | hv | 3.30/0.00/3.30 | 3.30/3.30/0.00 | 3.30/3.30/3.34 |
| X19(VSS,QB,X) | hv | 3.30/0.00/3.30 | 3.30/3.30/0.00 | 3.34/3.33/3.34 |
| X20(VDDH,QB,X) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.34/3.34/3.32 |
| X21(QB,Q,VDDH) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.30/3.30/3.34 |
| X22(VDDH,P,Q) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.48/3.79/3.30 |
| X23(VDDH,QB,X) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.34/3.34/3.32 |
| X24(X,QB,VSS) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.33/3.34/3.34 |
| X25(P,A,VSS) | hv | 1.20/1.20/0.00 | 0.00/3.30/3.30 | 1.20/3.30/3.49 |
| X26(X,QB,VSS) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.33/3.34/3.34 |
