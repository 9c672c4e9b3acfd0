* known cell for the schematic generator
.subckt cell_known A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=2 $ test device
XR1 A B VSS sky130_fd_pr__res_high_po_1p41 L=10 $ test resistor
Cw1 A VSS 5f $ estimated wire load
.ends
