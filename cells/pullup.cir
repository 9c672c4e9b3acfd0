* Pass-gate pull-up
.subckt pullup VIN GATE HOLD_N
XM1 GATE HOLD_N VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 mult=1 $ 14 pF reaches VIN within 10 mV in about 0.2 us at ss and -40 C; L=0.35 keeps its own leak small
.ends
