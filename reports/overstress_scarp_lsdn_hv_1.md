# Overstress: scarp_lsdn_hv_1

Magic-extracted netlist with parasitic caps; limits |Vgs|, |Vgd|, |Vds| <= 1.2 V for sg13_lv devices and 3.3 V for sg13_hv devices at DC (fail), transient peaks reported only.

| corner | mode | worst DC (device: quantity) | worst transient peak | static currents (uA) | result |
|---|---|---|---|---|---|
| tt | a_high | X0(VDD,A,AN): vgs 3.300 V | X2(X,AN,VSS): vgs 1.535 V | VDD -0.000, VDD@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold -0.000 | PASS |
| tt | a_low | X1(VDD,AN,X): vgs 1.200 V | X1(VDD,AN,X): vgd 1.635 V | VDD -0.000, VDD@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold -0.000 | PASS |
| ss | a_high | X0(VDD,A,AN): vgs 3.000 V | X2(X,AN,VSS): vgs 1.408 V | VDD -0.000, VDD@hold -0.000, VSS 0.000, VSS@hold 0.000, A 0.000, A@hold 0.000 | PASS |
| ss | a_low | X1(VDD,AN,X): vgs 1.080 V | X1(VDD,AN,X): vgd 1.538 V | VDD -0.001, VDD@hold -0.001, VSS 0.001, VSS@hold 0.001, A 0.000, A@hold -0.000 | PASS |

## Per device (tt), DC / peak in V

| device | kind | a_high DC vgs/vgd/vds | a_low DC vgs/vgd/vds | peak vgs/vgd/vds (all modes) |
|---|---|---|---|---|
| X0(VDD,A,AN) | hv | 3.30/2.10/1.20 | 1.20/1.20/0.00 | 3.30/2.10/1.64 |
| X1(VDD,AN,X) | lv | 1.20/1.20/0.00 | 1.20/0.00/1.20 | 1.62/1.64/1.25 |
| X2(X,AN,VSS) | lv | 0.00/1.20/1.20 | 1.20/1.20/0.00 | 1.54/1.62/1.22 |
| X3(AN,A,VDD) | hv | 2.10/3.30/1.20 | 1.20/1.20/0.00 | 2.10/3.30/1.64 |
| X4(AN,A,VDD) | hv | 2.10/3.30/1.20 | 1.20/1.20/0.00 | 2.10/3.30/1.64 |
| X5(X,AN,VDD) | lv | 1.20/1.20/0.00 | 0.00/1.20/1.20 | 1.64/1.62/1.25 |
| X6(VDD,A,AN) | hv | 3.30/2.10/1.20 | 1.20/1.20/0.00 | 3.30/2.10/1.64 |
| X7(AN,A,VSS) | hv | 3.30/3.30/0.00 | 0.00/1.20/1.20 | 3.30/3.30/1.54 |
| X8(AN,A,VDD) | hv | 2.10/3.30/1.20 | 1.20/1.20/0.00 | 2.10/3.30/1.64 |
