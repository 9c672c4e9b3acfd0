* Pass device with Miller compensation and nulling resistor
.subckt pass VIN GATE VOUT VSS
XMP1 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=800 L=0.15 nf=40 $ one third of 2400 um, which carries 10 mA at Vsg near 1.1 V and Vsd 0.4 V at ss, -40 C, 1.6 V; the kit bins stop at about 1000 um a device
XMP2 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=800 L=0.15 nf=40 $ second third
XMP3 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=800 L=0.15 nf=40 $ last third
XRZ GATE ZN VSS sky130_fd_pr__res_high_po_1p41 L=45 mult=1 $ nulling resistor, about 10 kOhm (32 squares), puts the left-half-plane zero near 3 to 4 MHz; on the substrate, outside the pass device's n-well
XCC ZN VOUT sky130_fd_pr__cap_mim_m3_1 W=60 L=60 mult=1 $ Miller capacitor, about 7.4 pF; with a 15 uA tail it sets the crossover near 2 MHz at no load
.ends
