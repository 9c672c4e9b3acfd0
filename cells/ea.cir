* Error amplifier: lvt input pair of self-cascodes, pfet_01v8 mirror load, NMOS tail from NB
.subckt ea VIN VSS REF FB OUT DIODE TAIL NB
XM1 DIODE FB SPLIT_D VSS sky130_fd_pr__nfet_01v8_lvt W=320 L=0.5 nf=32 $ self-cascode top, FB side; W/L 32 times the lower device's, so the lower one runs in triode with tens of millivolts across it and the top shields its drain, which raises the output resistance and so the gain without a cascode bias line
XM1B SPLIT_D FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 $ self-cascode bottom, FB side; W/L=20 keeps the pair in weak inversion, where gm per current is highest, and 320 um2 of gate sets the offset sigma well inside the trim range and the flicker noise well inside the noise budget
XM2 OUT REF SPLIT_O VSS sky130_fd_pr__nfet_01v8_lvt W=320 L=0.5 nf=32 $ self-cascode top, REF side, same as XM1
XM2B SPLIT_O REF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 $ self-cascode bottom, REF side, same as XM1B
XM3 DIODE DIODE VIN VIN sky130_fd_pr__pfet_01v8 W=160 L=2 nf=8 $ mirror diode; L=2 for output resistance, and wide for weak inversion so its gate drive stays small and DIODE leaves headroom for the pair and tail at the lowest supply
XM4 OUT DIODE VIN VIN sky130_fd_pr__pfet_01v8 W=160 L=2 nf=8 $ mirror output, same as XM3
XM5 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 $ tail, one third of 15 uA; three units of the 8/2 bias diode, since the tail current sets the pair's gm and with it the loop gain left at 100 kHz for supply rejection
XM6 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 $ tail, second unit
XM7 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 $ tail, third unit
.ends
