* HULDO model fit: error amplifier transfer, DIODE and output admittance, OUT held at the 1 mA gate level
.csparam vdd={vdd}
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
Vfb FB 0 0.9 AC 1

Vhold HELD 0 {out_hold} AC 0
Xheld VIN 0 REF FB HELD DIODE_HELD SENSE NB PB BOOST_EN T0 T1 T2 T3 T4 huldo_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vhold) v(fb) v(diode_held)
* down to 0.8 V for the diode law at low current; the pair's own fit keeps within 50 mV of REF
dc vfb 0.8 0.95 2m
let fb = v(fb)
let out_current = i(vhold)
let diode = v(diode_held)
wrdata amp_dc.txt fb out_current diode

* transconductance, then output admittance
ac dec 20 10k 1g
let out_current = i(vhold)
let diode = v(diode_held)
wrdata amp_gm.txt out_current diode
alter vfb ac = 0
alter vhold ac = 1
ac dec 20 10k 1g
let out_current = i(vhold)
wrdata amp_out.txt out_current

* DAC current into DIODE at code 16, which code 0 steers to OUT instead, then the tail current from
* FB far below REF, where M4 is off and OUT gets only the DAC's share
op
let balanced = i(vhold)
set balanced = "$&balanced"
alter vfb dc = 0.6
op
let steered = i(vhold)
set steered = "$&steered"
alter vfb dc = 0.9
alter vt4 dc = 0
op
let trim_current = (i(vhold) - $balanced) / 2
let tail_current = trim_current - $steered
print trim_current tail_current
.endc
