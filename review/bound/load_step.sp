HULDO load step with ideal reducers, 0 to step_current and back with 0.3 us edges
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 ac_supply=0 ac_reference=0 iload=0
.param trise=2u tfall=8u tend=14u boost=1 step_current=10m
.csparam trise={trise} tfall={tfall} tend={tend}
.include spike_ideal.spice
.include huldo_core.spice
.include ../../benches/operating.inc
Rloop FB_TAP FB_RUN 0.001
Rsense VOUT SENSE 0.001
Rtop VOUT DIV_TOP 0.001
Iload VOUT 0 PWL(0 0 {trise} 0 {trise+0.3u} {step_current} {tfall} {step_current} {tfall+0.3u} 0)

.control
set num_threads=1
save VOUT v(xdut.xcore.xunder.under) v(xdut.xcore.xover.over)
tran 1n $&tend 0 5n
let out = v(VOUT)

wrdata load_step.txt out

* peak drive of each ideal reducer
meas tran under_peak_ua max v(xdut.xcore.xunder.under)
meas tran over_peak_ua max v(xdut.xcore.xover.over)

* Peak-to-peak VOUT over the last 2 us at full load and at no load. Unlike ripple_mv these are
* printed when VOUT does not regulate, which is what a sustained oscillation of the element gives.
let swing_full_from = tfall - 2.1u
let swing_full_to = tfall - 0.1u
let swing_idle_from = tend - 2u
meas tran full_top max out from=$&swing_full_from to=$&swing_full_to
meas tran full_bottom min out from=$&swing_full_from to=$&swing_full_to
meas tran idle_top max out from=$&swing_idle_from to=$&tend
meas tran idle_bottom min out from=$&swing_idle_from to=$&tend
let swing_full_mv = (full_top - full_bottom) * 1000
let swing_idle_mv = (idle_top - idle_bottom) * 1000
print swing_full_mv swing_idle_mv
.endc
.include ../../benches/measure_load_step.inc
