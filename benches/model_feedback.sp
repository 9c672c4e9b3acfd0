* HULDO model fit: feedback path from VOUT through the divider and the run switch into the amplifier's FB
* OUT is held at the 1 mA gate level, so FB carries its load in operation.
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

Vtop TOP 0 1.2 AC 1
Xdivider TOP TAP 0 divider
Vrun_on RUN_ON 0 {vdd}
Xrun VIN 0 TAP FB RUN_ON fbswitch
Vhold HELD 0 {out_hold}
Xheld VIN 0 REF FB HELD DIODE SENSE NB PB BOOST_EN T0 T1 T2 T3 T4 huldo_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fb)
ac dec 20 10k 1g
let fb = v(fb)
wrdata feedback.txt fb
.endc
