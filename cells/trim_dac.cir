* Trim DAC: binary groups of pfet_01v8 units on PB, each steered to OUT or DIODE
.subckt trim_dac VIN VSS OUT DIODE PB T0 T1 T2 T3 T4
XMU0 N0 PB VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 $ one unit, 1/4, about 50 nA from PB; long L for matching
XMU1 N1 PB VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 nf=2 $ two units as 1 um fingers
XMU2A N2 PB VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 nf=2 $ four units as two halves; a 4 um device of several fingers falls in a kit bin that ngspice rejects
XMU2B N2 PB VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 nf=2 $ second half of four units
XMU3 N3 PB VIN VIN sky130_fd_pr__pfet_01v8 W=8 L=4 nf=8 $ eight units
XMU4 N4 PB VIN VIN sky130_fd_pr__pfet_01v8 W=16 L=4 nf=16 $ sixteen units
XMU5 OUT PB VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 $ fixed unit to OUT, so code 16 of 32 balances the pair
XSD0 DIODE TN0 N0 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ steer to DIODE when T0 is high; minimum switch, it carries nA
XSO0 OUT T0 N0 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ steer to OUT when T0 is low
XSD1 DIODE TN1 N1 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ bit 1 switches
XSO1 OUT T1 N1 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ bit 1 switches
XSD2 DIODE TN2 N2 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ bit 2 switches
XSO2 OUT T2 N2 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ bit 2 switches
XSD3 DIODE TN3 N3 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ bit 3 switches
XSO3 OUT T3 N3 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ bit 3 switches
XSD4 DIODE TN4 N4 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ bit 4 switches
XSO4 OUT T4 N4 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ bit 4 switches
XIP0 TN0 T0 VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ bit 0 inverter, static logic, any small size
XIN0 TN0 T0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ bit 0 inverter
XIP1 TN1 T1 VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ bit 1 inverter
XIN1 TN1 T1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ bit 1 inverter
XIP2 TN2 T2 VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ bit 2 inverter
XIN2 TN2 T2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ bit 2 inverter
XIP3 TN3 T3 VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ bit 3 inverter
XIN3 TN3 T3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ bit 3 inverter
XIP4 TN4 T4 VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ bit 4 inverter
XIN4 TN4 T4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ bit 4 inverter
.ends
