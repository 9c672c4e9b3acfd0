HULDO output shift when the spike reducers are disabled, no load and 10 mA
.param tswitch=4u tend=9u
.csparam tswitch={tswitch} tend={tend}
.include regulator.inc

* Each copy is one die that is measured with BOOST_EN high and then low, so a mismatch
* sample compares a die with itself.
Vsupply VIN 0 {vdd}
Vboost BOOST_D 0 PWL(0 {vdd} {tswitch} {vdd} {tswitch+1n} 0)
Xidle VIN VOUT_IDLE BOOST_D regulator iload=0
Xfull VIN VOUT_FULL BOOST_D regulator iload=10m

.control
set num_threads=1
save VOUT_IDLE VOUT_FULL
tran 1n $&tend 0 5n
let idle = v(VOUT_IDLE)
let full = v(VOUT_FULL)
.endc
.include measure_boost_shift.inc
