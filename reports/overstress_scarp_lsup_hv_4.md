# Overstress: scarp_lsup_hv_4

Magic-extracted netlist with parasitic caps; limits |Vgs|, |Vgd|, |Vds| <= 1.2 V for sg13_lv devices and 3.3 V for sg13_hv devices at DC (fail), transient peaks reported only.

| corner | mode | worst DC (device: quantity) | worst transient peak | static currents (uA) | result |
|---|---|---|---|---|---|
| tt | a_high | X0(VSS,QB,X): vgs 3.300 V | X1(VSS,A,P): vds 3.490 V | VDD 0.000, VDD@hold 0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |
| tt | a_low | X0(VSS,QB,X): vgs 3.300 V | X17(P,Q,VDDH): vds 3.791 V | VDD 0.000, VDD@hold 0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |
| ss | a_high | X0(VSS,QB,X): vgs 3.000 V | X1(VSS,A,P): vds 3.223 V | VDD -0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A -0.000, A@hold -0.000 | PASS |
| ss | a_low | X0(VSS,QB,X): vgs 3.000 V | X17(P,Q,VDDH): vds 3.451 V | VDD -0.000, VDD@hold -0.000, VDDH -0.000, VDDH@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |

## Per device (tt), DC / peak in V

| device | kind | a_high DC vgs/vgd/vds | a_low DC vgs/vgd/vds | peak vgs/vgd/vds (all modes) |
|---|---|---|---|---|
| X0(VSS,QB,X) | hv | 3.30/0.00/3.30 | 3.30/3.30/0.00 | 3.34/3.33/3.34 |
| X1(VSS,A,P) | hv | 1.20/1.20/0.00 | 3.30/0.00/3.30 | 3.30/1.20/3.49 |
| X2(X,QB,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.34/3.34/3.32 |
| X3(VSS,A,P) | hv | 1.20/1.20/0.00 | 3.30/0.00/3.30 | 3.30/1.20/3.49 |
| X4(P,A,VSS) | hv | 1.20/1.20/0.00 | 0.00/3.30/3.30 | 1.20/3.30/3.49 |
| X5(A,VDD,Q) | hv | 2.10/0.00/2.10 | 1.20/1.20/0.00 | 2.10/1.20/2.95 |
| X6(X,QB,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.34/3.34/3.32 |
| X7(X,QB,VSS) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.33/3.34/3.34 |
| X8(Q,VDD,A) | hv | 0.00/2.10/2.10 | 1.20/1.20/0.00 | 1.20/2.10/2.95 |
| X9(VDDH,QB,X) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.34/3.34/3.32 |
| X10(X,QB,VSS) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.33/3.34/3.34 |
| X11(A,VDD,Q) | hv | 2.10/0.00/2.10 | 1.20/1.20/0.00 | 2.10/1.20/2.95 |
| X12(VDDH,QB,X) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.34/3.34/3.32 |
| X13(QB,Q,VSS) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.30/3.30/3.33 |
| X14(Q,VDD,A) | hv | 0.00/2.10/2.10 | 1.20/1.20/0.00 | 1.20/2.10/2.95 |
| X15(X,QB,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.34/3.34/3.32 |
| X16(VSS,QB,X) | hv | 3.30/0.00/3.30 | 3.30/3.30/0.00 | 3.34/3.33/3.34 |
| X17(P,Q,VDDH) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.30/3.48/3.79 |
| X18(X,QB,VDDH) | hv | 3.30/3.30/0.00 | 0.00/3.30/3.30 | 3.34/3.34/3.32 |
| X19(VSS,Q,QB) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.30/3.30/3.33 |
| X20(X,QB,VSS) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.33/3.34/3.34 |
| X21(VDDH,Q,QB) | hv | 3.30/0.00/3.30 | 3.30/3.30/0.00 | 3.30/3.30/3.34 |
| X22(VDDH,QB,X) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.34/3.34/3.32 |
| X23(QB,Q,VDDH) | hv | 0.00/3.30/3.30 | 3.30/3.30/0.00 | 3.30/3.30/3.34 |
| X24(VDDH,P,Q) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.48/3.79/3.30 |
| X25(VDDH,QB,X) | hv | 3.30/3.30/0.00 | 3.30/0.00/3.30 | 3.34/3.34/3.32 |
| X26(P,A,VSS) | hv | 1.20/1.20/0.00 | 0.00/3.30/3.30 | 1.20/3.30/3.49 |
