* Error amplifier: lvt input pair of self-cascodes, pfet_01v8 mirror load, NMOS tail from NB
.subckt ea VIN VSS REF FB OUT DIODE TAIL NB
XM1 DIODE FB SPLIT_D VSS sky130_fd_pr__nfet_01v8_lvt W=320 L=0.5 nf=32 $ self-cascode top, FB side; W/L 32 times the lower device's, so the lower one keeps about 50 mV across it and its drain moves little: 46.9 to 52.3 dB at the 1 mA point where the plain 80/4 device gave 43.5 to 44.5, with no bias of its own
XM1B SPLIT_D FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 $ self-cascode bottom, FB side; W/L=20 keeps it in weak inversion for gm near 100 uS, 320 um2 for about 0.3 mV offset sigma and low flicker noise
XM2 OUT REF SPLIT_O VSS sky130_fd_pr__nfet_01v8_lvt W=320 L=0.5 nf=32 $ self-cascode top, REF side, same as XM1
XM2B SPLIT_O REF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 $ self-cascode bottom, REF side, same as XM1B
XM3 DIODE DIODE VIN VIN sky130_fd_pr__pfet_01v8 W=160 L=2 nf=8 $ mirror diode; L=2 for gain, wide for weak inversion so DIODE stays near 0.45 V at ss, -40 C, 1.6 V
XM4 OUT DIODE VIN VIN sky130_fd_pr__pfet_01v8 W=160 L=2 nf=8 $ mirror output, same as XM3
XM5 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 $ tail, one third of 15 uA; three units of the 8/2 bias diode, since 10 uA left supply rejection at 100 kHz near 24 dB
XM6 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 $ tail, second unit
XM7 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 $ tail, third unit
.ends
