* HULDO model bench: the load step of the load_step bench on the loop model
.param trise=2u tfall=8u tend=14u
.csparam trise={trise} tfall={tfall} tend={tend}
Vsupply VIN 0 {vdd}
Vreference VREF 0 0.9
Nloop VIN 0 VREF VOUT VOUT huldo_loop_fitted
Crail VOUT 0 100p
Iload VOUT 0 PWL(0 0 {trise} 0 {trise+0.3u} 10m {tfall} 10m {tfall+0.3u} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save VOUT
tran 1n $&tend 0 5n
let out = v(VOUT)
wrdata model_step.txt out
.endc
.include measure_load_step.inc
