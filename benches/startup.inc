* Start-up of the whole regulator with its logic in d_cosim
.include ../spice/huldo.spice

Vsupply VIN 0 {vdd}

* reference, bias, clock and enable through their source impedances
Vref_source ref_source 0 0.9
Rref ref_source VREF 1k
Ibias VIN_BIAS IBIAS 5u
Vbias_rail VIN_BIAS 0 {vdd}
Rbias_source IBIAS 0 10meg
Cbias_source IBIAS 0 1p
Vclock clock_source 0 PULSE(0 {vdd} 0 2n 2n 248n 500n)
Rclock clock_source CLK 50
Venable enable_source 0 PWL(0 0 {ten} 0 {ten+2n} {vdd} {tgap} {vdd} {tgap+2n} 0 {tgap+0.5u} 0 {tgap+0.5u+2n} {vdd})
Renable enable_source EN 50

Xdut VIN 0 VOUT VREF IBIAS CLK EN READY huldo

* 100 pF rail, the load step and the next stage of READY
Crail VOUT 0 100p
Iload VOUT 0 PWL(0 0 {tstep} 0 {tstep+0.3u} 10m)
Xready_load READY 0 0 VIN VIN ready_next sky130_fd_sc_hd__buf_1
