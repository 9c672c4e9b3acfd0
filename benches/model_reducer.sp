* HULDO model fit: spike reducer current into OUT against the slope of VOUT
* Each core has OUT held at a pass gate level and its reducer input driven by a ramp that stops
* after 0.2 V, or 0.4 V in the deep case. FB sits at REF, so the amplifier's own share of the OUT
* current stays at its level before the ramp, and the fit subtracts it.
.csparam vdd={vdd}
Vin VIN 0 {vdd}
Vref_source ref_source 0 0.9
Rref ref_source REF 1k
Ibias VIN IBIAS 5u
Rbias_source IBIAS 0 10meg
Xbias VIN 0 IBIAS NB PB bias
Vt4 T4 0 {vdd}
Vt3 T3 0 0
Vt2 T2 0 0
Vt1 T1 0 0
Vt0 T0 0 0
Xboost BOOST_D 0 0 VIN VIN BOOST_EN sky130_fd_sc_hd__buf_1
Vboost BOOST_D 0 {vdd}
Vfb FB 0 0.9

.subckt reducer_case VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 gate=1 slope=1 depth=0.2
Vsense SENSE 0 PWL(0 1.2 0.2u 1.2 {0.2u + (depth) / abs(slope) * 1u} {1.2 + (depth) * sgn(slope)})
Vhold HELD 0 {gate}
Xcore VIN 0 REF FB HELD DIODE SENSE NB PB BOOST_EN T0 T1 T2 T3 T4 huldo_core
.ends

* falling VOUT at the idle gate level, then the load sense at 1 and 10 mA
* A 0.2 V ramp at 15 V/us or faster ends within the lag, so the deep case holds the slope long
* enough to reach the clamp.
Xfall1 VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 reducer_case gate={gate_idle} slope=-1
Xfall4 VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 reducer_case gate={gate_idle} slope=-4
Xfall15 VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 reducer_case gate={gate_idle} slope=-15
Xfall15_deep VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 reducer_case gate={gate_idle} slope=-15 depth=0.4
Xfall4_mid VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 reducer_case gate={gate_mid} slope=-4
Xfall4_full VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 reducer_case gate={gate_full} slope=-4
Xfall15_mid VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 reducer_case gate={gate_mid} slope=-15
Xfall15_full VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 reducer_case gate={gate_full} slope=-15

* rising VOUT at the idle and 1 mA gate levels, for the overshoot side's division by the load
Xrise1_idle VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 reducer_case gate={gate_idle} slope=1
Xrise4_idle VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 reducer_case gate={gate_idle} slope=4
Xrise15_idle VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 reducer_case gate={gate_idle} slope=15
Xrise4_mid VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 reducer_case gate={gate_mid} slope=4

* rising VOUT at the full-load gate level, where the overshoot starts
Xrise1 VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 reducer_case gate={gate_full} slope=1
Xrise4 VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 reducer_case gate={gate_full} slope=4
Xrise15 VIN REF FB NB PB BOOST_EN T0 T1 T2 T3 T4 reducer_case gate={gate_full} slope=15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(v.xfall1.vsense) i(v.xfall1.vhold) i(v.xfall4.vhold) i(v.xfall15.vhold) i(v.xfall15_deep.vhold) i(v.xfall4_mid.vhold) i(v.xfall4_full.vhold)
+ i(v.xfall15_mid.vhold) i(v.xfall15_full.vhold) i(v.xrise1_idle.vhold) i(v.xrise4_idle.vhold) i(v.xrise15_idle.vhold)
+ i(v.xrise4_mid.vhold) i(v.xrise1.vhold) i(v.xrise4.vhold) i(v.xrise15.vhold)
* The run stops 0.2 us after the slowest ramp. At ff_hot the held core at the idle gate level
* starts to move on its own about 0.5 us after VOUT has settled 0.2 V low, which is no boost.
tran 0.2n 0.6u 0 0.5n
let sense1 = i(v.xfall1.vsense)
let fall1 = i(v.xfall1.vhold)
let fall4 = i(v.xfall4.vhold)
let fall15 = i(v.xfall15.vhold)
let fall15_deep = i(v.xfall15_deep.vhold)
let fall4_mid = i(v.xfall4_mid.vhold)
let fall4_full = i(v.xfall4_full.vhold)
let fall15_mid = i(v.xfall15_mid.vhold)
let fall15_full = i(v.xfall15_full.vhold)
let rise1_idle = i(v.xrise1_idle.vhold)
let rise4_idle = i(v.xrise4_idle.vhold)
let rise15_idle = i(v.xrise15_idle.vhold)
let rise4_mid = i(v.xrise4_mid.vhold)
let rise1 = i(v.xrise1.vhold)
let rise4 = i(v.xrise4.vhold)
let rise15 = i(v.xrise15.vhold)
wrdata reducer_out.txt sense1 fall1 fall4 fall15 fall15_deep fall4_mid fall4_full fall15_mid fall15_full rise1_idle rise4_idle rise15_idle
+ rise4_mid rise1 rise4 rise15
.endc
