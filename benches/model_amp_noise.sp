* HULDO model fit: noise of the core at the 10 mA point, referred to FB
* FB comes from a source and VOUT is held at 1.2 V. OUT drives the pass gate through the isolation
* gate, with the pull-up and the comparator on it as in the regulator, and a 1 GH inductor holds it
* at the 10 mA gate level at DC only, so the amplifier sees its own load at every noise frequency.
.csparam vdd={vdd}
Vin VIN 0 {vdd}
Vref_source ref_source 0 0.9
Rref ref_source REF 1k noisy=0
Ibias VIN IBIAS 5u
Rbias_source IBIAS 0 10meg
Cbias_source IBIAS 0 1p
Xbias VIN 0 IBIAS NB PB bias

* trim code 16, reducers enabled as after READY
Vt4 T4 0 {vdd}
Vt3 T3 0 0
Vt2 T2 0 0
Vt1 T1 0 0
Vt0 T0 0 0
Vboost BOOST_EN 0 {vdd}
Vfb FB 0 0.9 AC 1
Vout VOUT 0 1.2
Xcore VIN 0 REF FB OUT DIODE VOUT NB PB BOOST_EN T0 T1 T2 T3 T4 huldo_core
Cw_out OUT 0 10f
Cw_diode DIODE 0 10f

* gate drive, closed as after READY, and the comparator idle
Vrun RUN 0 {vdd}
Vhold HOLD 0 0
Vstrobe CMPCLK 0 0
Xisolate VIN 0 OUT GATE RUN HOLD tgate
Xpullup VIN GATE RUN pullup
Xpass VIN GATE VOUT 0 pass
Xcompare VIN 0 OUT DIODE CMPCLK Q comparator
Lhold OUT HELD 1g
Vheld HELD 0 {gate_full}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_current = i(vout)
print out_current
noise v(OUT) Vfb dec 20 100 100k
setplot noise1
let density = inoise_spectrum
wrdata amp_noise.txt density
.endc
