HULDO line step, VIN 1.6 to 2.0 V and back in 1 us, reducers enabled and disabled, no load and 10 mA
.param tup=2u tdown=8u tend=14u
.csparam tup={tup} tdown={tdown} tend={tend}
.include regulator.inc

* The supply ramps over the whole specified range at every corner, so it ignores the corner's vdd.
Vsupply VIN 0 PWL(0 1.6 {tup} 1.6 {tup+1u} 2.0 {tdown} 2.0 {tdown+1u} 1.6)
Xidle_on VIN VOUT_IDLE_ON VIN regulator iload=0
Xidle_off VIN VOUT_IDLE_OFF 0 regulator iload=0
Xfull_on VIN VOUT_FULL_ON VIN regulator iload=10m
Xfull_off VIN VOUT_FULL_OFF 0 regulator iload=10m

.control
set num_threads=1
save VOUT_IDLE_ON VOUT_IDLE_OFF VOUT_FULL_ON VOUT_FULL_OFF
tran 1n $&tend 0 5n
let idle_on = v(VOUT_IDLE_ON)
let idle_off = v(VOUT_IDLE_OFF)
let full_on = v(VOUT_FULL_ON)
let full_off = v(VOUT_FULL_OFF)
.endc
.include measure_line_step.inc
