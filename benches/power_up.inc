* The whole regulator with its logic in d_cosim, from a discharged rail with the logic in reset. The deck
* drives VIN from Vsupply, EN and the bias current into IBIAS, and sets the parameters tstep and tend and,
* through .csparam, tend and level before it includes this file.
.include ../spice/huldo.spice

* reference, bias source impedance and clock
Vref_source ref_source 0 0.9
Rref ref_source VREF 1k
Rbias_source IBIAS 0 10meg
Cbias_source IBIAS 0 1p
Vclock clock_source 0 PULSE(0 {vdd} 0 2n 2n 248n 500n)
Rclock clock_source CLK 50

Xdut VIN 0 VOUT VREF IBIAS CLK EN READY huldo

* 100 pF rail, the load step and the next stage of READY
Crail VOUT 0 100p
Iload VOUT 0 PWL(0 0 {tstep} 0 {tstep+0.3u} 10m)
Xready_load READY 0 0 VIN VIN ready_next sky130_fd_sc_hd__buf_1

* Reset state. The logic holds HOLD asserted from the DC point on (spice/logic.spice), so the pullup
* holds the pass gate at VIN and the tgate isolates OUT, and the rail starts discharged.
.ic v(VOUT)=0

.control
set num_threads=1
save VOUT READY EN VIN v(xdut.xanalog.gate) v(xdut.t0_d) v(xdut.t1_d) v(xdut.t2_d) v(xdut.t3_d) v(xdut.t4_d)
+ i(vsupply)
tran 5n $&tend 0 20n
let out = v(VOUT)
let ready = v(READY)
let enable = v(EN)
let supply = v(VIN)
let gate = v(xdut.xanalog.gate)
let bit0 = v(xdut.t0_d)
let bit1 = v(xdut.t1_d)
let bit2 = v(xdut.t2_d)
let bit3 = v(xdut.t3_d)
let bit4 = v(xdut.t4_d)
let drawn = -i(vsupply)

* waveforms for the datasheet plot, with VIN and the pass gate to show the reset state at t = 0
let high = level / 2
let trim_code = 16*(bit4 gt high) + 8*(bit3 gt high) + 4*(bit2 gt high) + 2*(bit1 gt high) + (bit0 gt high)
wrdata startup.txt out ready trim_code supply gate
.endc
