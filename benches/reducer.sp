HULDO spike reducers on an uncorrected output edge
.include ../build/spike_under.spice
.include ../build/spike_over.spice

* One copy of the test circuit. The pass stand-in takes the load over 21 ns into
* each edge, so the reducers see the rail's own slope for 21 ns and a slow return after it.
.subckt reducer_fixture VIN ENABLE_IN UNDER_SUPPLY OVER_SUPPLY HOLD UNDER_OUT OVER_OUT

* bias diode from the bench current
Ibias 0 IBIAS 5u
Rsource IBIAS 0 10Meg
Csource IBIAS 0 1p
Xbias VIN 0 IBIAS NB PB bias

* boost enable from a kit buffer
Xbuffer ENABLE_IN 0 0 VIN VIN BOOST_EN sky130_fd_sc_hd__buf_2

* output rail
Vrail RAIL 0 1.2
Rrail RAIL VOUT 1k
Crail VOUT 0 100p
Iload VOUT 0 PWL(0 0 1u 0 1.3u 10m 3u 10m 3.3u 0)
Ipass 0 VOUT PWL(0 0 1.021u 0 1.025u 0.8333m 1.3u 10m 3.021u 10m 3.025u 9.1667m 3.3u 0)

* pass gate level
* One 20 um finger of the pass device, drain at 1.2 V, is servoed to 1/120 of the pass
* current (stand-in plus 77 uA of divider), so OUT sits where the amplifier would hold it
* at each corner and load. The reducers' own load sense reads this level.
XMfinger FINGER_DRAIN GATE VIN VIN sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vfinger FINGER_DRAIN 0 1.2
Ftrack 0 GATE Vfinger 1
Itarget GATE 0 PWL(0 0.642u 1.021u 0.642u 1.025u 7.586u 1.3u 83.97u 3.021u 83.97u 3.025u 77.03u 3.3u 0.642u)
Cservo GATE 0 0.1p
Ehold HOLD 0 GATE 0 1

* reference through its source impedance
Vreference REFERENCE 0 0.9
Rreference REFERENCE REF 1k

Xunder UNDER_SUPPLY 0 VOUT REF UNDER_OUT BOOST_EN NB spike_under
Xover OVER_SUPPLY 0 VOUT OVER_OUT BOOST_EN NB spike_over
.ends

Vin vin 0 {vdd}
Venable enable 0 {vdd}
Vdisable disable 0 0

* reducers enabled, each on its own supply and OUT meter
Vunder_supply vin under_supply 0
Vover_supply vin over_supply 0
Vunder_out hold under_out 0
Vover_out hold over_out 0
Xon vin enable under_supply over_supply hold under_out over_out reducer_fixture

* reducers disabled
Vunder_off hold_off under_off 0
Vover_off hold_off over_off 0
Xoff vin disable vin vin hold_off under_off over_off reducer_fixture

.control
set num_threads=1
save i(vunder_supply) i(vover_supply) i(vunder_out) i(vover_out) i(vunder_off) i(vover_off) xon.vout hold
tran 0.1n 4.5u 0 0.5n
let under_pull = i(vunder_out)
let over_push = -i(vover_out)
let under_pull_off = i(vunder_off)
let over_push_off = -i(vover_off)
let under_supply = i(vunder_supply)
let over_supply = i(vover_supply)
.endc
.include measure_reducer.inc
.end
