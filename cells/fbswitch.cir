* Feedback-input switch for 0.9 V nodes
.subckt fbswitch VIN VSS A B ON
XM1 A ON B VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 mult=1 $ main device at tt and ff, about 0.6 kOhm at tt; at ss and -40 C its 0.7 V of drive is below threshold
XM2 A ON_N B VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 mult=1 $ carries the switch at ss and -40 C (Vsg 0.7 V), 8/0.35 for about 3 kOhm there
XM3 ON_N ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ inverter for the PMOS gate, minimum size
XM4 ON_N ON VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ inverter pull-up, minimum size
.ends
