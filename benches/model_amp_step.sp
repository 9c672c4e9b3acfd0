* HULDO model fit: large-signal step of the error amplifier, OUT held at the 1 mA gate level
* FB steps 0.15 V down in one core and 0.15 V up in the other, in 1 ns from REF.
Vin VIN 0 {vdd}
Vref_source ref_source 0 0.9
Rref ref_source REF 1k
Ibias VIN IBIAS 5u
Rbias_source IBIAS 0 10meg
Xbias VIN 0 IBIAS NB PB bias

* trim code 16, reducers off, reducer sense at 1.2 V
Vt4 T4 0 {vdd}
Vt3 T3 0 0
Vt2 T2 0 0
Vt1 T1 0 0
Vt0 T0 0 0
Vboost BOOST_EN 0 0
Vsense SENSE 0 1.2

Vfall FB_FALL 0 PWL(0 0.9 50n 0.9 51n 0.75)
Vhold_fall HELD_FALL 0 {out_hold}
Xfall VIN 0 REF FB_FALL HELD_FALL DIODE_FALL SENSE NB PB BOOST_EN T0 T1 T2 T3 T4 huldo_core
Vrise FB_RISE 0 PWL(0 0.9 50n 0.9 51n 1.05)
Vhold_rise HELD_RISE 0 {out_hold}
Xrise VIN 0 REF FB_RISE HELD_RISE DIODE_RISE SENSE NB PB BOOST_EN T0 T1 T2 T3 T4 huldo_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vhold_fall) i(vhold_rise)
tran 0.2n 450n 0 0.5n
let fall = i(vhold_fall)
let rise = i(vhold_rise)
wrdata amp_step.txt fall rise
.endc
