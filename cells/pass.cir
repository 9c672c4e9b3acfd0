* Pass device with Miller compensation and nulling resistor
.subckt pass VIN GATE VOUT VSS
XMP1 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=400 L=0.15 nf=20 $ one third of 1200 um, which carries 10 mA with 0.4 V of drop at ss, -40 C, 1.6 V and leaves twice that with the gate at its lowest; twice this width held more gate capacitance, which with the rail and the nulling resistor sets the loop's second pole at no load
XMP2 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=400 L=0.15 nf=20 $ second third
XMP3 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=400 L=0.15 nf=20 $ last third
XRZ GATE ZN VSS sky130_fd_pr__res_high_po_1p41 L=45 mult=1 $ nulling resistor, about 10 kOhm (32 squares), puts the left-half-plane zero near 2.4 MHz; on the substrate, outside the pass device's n-well
XCC ZN VOUT sky130_fd_pr__cap_mim_m3_1 W=60 L=53.33 mult=1 $ Miller capacitor behind the nulling resistor, about 6.4 pF; with XCF the 7.2 pF that with a 15 uA tail sets the crossover near 2 MHz at no load
XCF GATE VOUT sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1 $ direct share of the Miller capacitance, about 0.8 pF; above the zero its current follows the pass current, which damps the ringing of the gate against the rail through the nulling resistor from 1 to 3 mA; a larger share costs phase margin at no load
.ends
