* Bias mirrors
* NB diode unit is nfet_01v8_lvt W=8 L=2 at 5 uA; each sink unit on NB copies it.
* PB diode is pfet_01v8 W=20 L=4 nf=20 at 1 uA, so a W=1 L=4 unit on PB carries 50 nA.
.subckt bias VIN VSS IBIAS NB PB
XM1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 mult=1 $ NB diode unit, 5 uA; 8/2 leaves the tail saturated at 0.2 V
XR1 IBIAS NB VSS sky130_fd_pr__res_high_po_0p35 L=1 mult=1 $ links the IBIAS pin to NB, since two pins cannot share a net; about 2 kOhm and no DC current
XM2 PB NB SINK1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 mult=1 $ PB sink, five units in series act as 8/10 for 1 uA
XM3 SINK1 NB SINK2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 mult=1 $ PB sink unit
XM4 SINK2 NB SINK3 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 mult=1 $ PB sink unit
XM5 SINK3 NB SINK4 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 mult=1 $ PB sink unit
XM6 SINK4 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 mult=1 $ PB sink unit
XM7 PB PB VIN VIN sky130_fd_pr__pfet_01v8 W=20 L=4 nf=20 mult=1 $ PB diode, 1 uA; fingers of 1/4 so one DAC unit of 1/4 mirrors 1/20
.ends
