HULDO spike reducers on an uncorrected output edge
.include ../build/spike_under.spice
.include ../build/spike_over.spice

* One copy of the test circuit. The pass stand-in takes the load over 21 ns into
* each edge, just after the last point we measure, so that VOUT stays near 1.2 V
* and the boost can be seen to die away after the edge.
.subckt reducer_fixture VIN ENABLE_IN DRAIN_A DRAIN_B REDUCER_SUPPLY TAIL UNDER_TAIL OVER_TAIL
* bias reference
IREF VIN NB 5u
RREF VIN NB 10Meg
CREF VIN NB 1p
XBIAS NB NB 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* boost enable from a kit buffer
XBUFFER ENABLE_IN 0 0 VIN VIN BOOST_EN sky130_fd_sc_hd__buf_2

* output rail
VHOLD HOLD 0 1.2
RHOLD HOLD VOUT 1k
CRAIL VOUT 0 100p
ILOAD VOUT 0 pwl(0 0 1u 0 1.3u 10m 3u 10m 3.3u 0)
IPASS 0 VOUT pwl(0 0 1.021u 0 1.025u 0.8333m 1.3u 10m 3.021u 10m 3.025u 9.1667m 3.3u 0)

* 15 mV of 20 MHz ringing from 4 us to 5 us
BRING 0 VOUT I = 0.1885m*sin(2*3.14159265*20meg*(time-4u))*u(time-4u)*u(5u-time)

* error amplifier input pair and its tail
VREF REFERENCE 0 0.9
RREF2 REFERENCE GATES 1k
XPAIRA DRAIN_A GATES TAIL 0 sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XPAIRB DRAIN_B GATES TAIL 0 sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XTAIL TAIL NB 0 0 sky130_fd_pr__nfet_01v8_lvt W=24 L=2 nf=3 ad=2.32 as=4.64 pd=16.58 ps=33.16

XUNDER REDUCER_SUPPLY 0 VOUT UNDER_TAIL BOOST_EN NB spike_under
XOVER REDUCER_SUPPLY 0 VOUT OVER_TAIL BOOST_EN NB spike_over
.ends

VIN VIN 0 {vdd}
VENABLE ENABLE 0 {vdd}
VDISABLE DISABLE 0 0

* reducers enabled
VPAIRA VIN DRAIN_A 0
VPAIRB VIN DRAIN_B 0
VREDUCERS VIN REDUCER_SUPPLY 0
VUNDER TAIL UNDER_TAIL 0
VOVER TAIL OVER_TAIL 0
XON VIN ENABLE DRAIN_A DRAIN_B REDUCER_SUPPLY TAIL UNDER_TAIL OVER_TAIL reducer_fixture

* reducers disabled
VPAIRC VIN DRAIN_C 0
VPAIRD VIN DRAIN_D 0
VUNDEROFF TAIL_OFF UNDER_OFF 0
VOVEROFF TAIL_OFF OVER_OFF 0
XOFF VIN DISABLE DRAIN_C DRAIN_D VIN TAIL_OFF UNDER_OFF OVER_OFF reducer_fixture

.control
set num_threads=1
save i(vpaira) i(vpairb) i(vpairc) i(vpaird) i(vreducers) i(vunder) i(vover) i(vunderoff) i(voveroff) xon.vout
tran 0.1n 5.6u 0 0.5n
let pair = (i(vpaira) + i(vpairb))*1e6
let pair_off = (i(vpairc) + i(vpaird))*1e6
let reducers = i(vreducers)*1e6
let sink = (i(vunder) + i(vover))*1e6
let sink_off = abs(i(vunderoff) + i(voveroff))*1e6

meas tran tail_rest_ua avg pair from=0.9u to=0.99u
meas tran under_5 find pair at=1.005u
meas tran under_10 find pair at=1.01u
meas tran under_20 find pair at=1.02u
* late boost, once VOUT only creeps back (under 0.05 V/us)
meas tran under_late max pair from=1.35u to=2.9u
meas tran under_settled find pair at=2.9u
meas tran over_rest avg pair from=2.9u to=2.99u
meas tran over_5 find pair at=3.005u
meas tran over_10 find pair at=3.01u
meas tran over_20 find pair at=3.02u
meas tran over_late max pair from=3.35u to=3.95u
meas tran over_settled find pair at=3.95u
meas tran off_rest avg pair_off from=0.9u to=0.99u
meas tran off_20 find pair_off at=1.02u
meas tran iq_reducers_ua avg reducers from=0.9u to=0.99u
meas tran reducer_rest_ua avg sink from=0.9u to=0.99u
meas tran off_sink_ua max sink_off from=0.9u to=5.6u
meas tran ring_high max xon.vout from=4.5u to=5u
meas tran ring_low min xon.vout from=4.5u to=5u
meas tran ring_mean avg pair from=4.5u to=5u
meas tran ring_peak max pair from=4.5u to=5u
meas tran ring_after find pair at=5.6u

let tail_5ns_ua = under_5 - tail_rest_ua
let tail_10ns_ua = under_10 - tail_rest_ua
let tail_20ns_ua = under_20 - tail_rest_ua
let tail_settled_ua = under_settled - tail_rest_ua
let tail_late_ua = under_late - tail_rest_ua
let over_5ns_ua = over_5 - over_rest
let over_10ns_ua = over_10 - over_rest
let over_20ns_ua = over_20 - over_rest
let over_settled_ua = over_settled - tail_rest_ua
let over_late_ua = over_late - tail_rest_ua
let boost_off_ua = off_20 - off_rest
let ripple_mv = (ring_high - ring_low)*500
let ripple_mean_ua = ring_mean - tail_rest_ua
let ripple_peak_ua = ring_peak - tail_rest_ua
let ripple_after_ua = ring_after - tail_rest_ua
print tail_rest_ua tail_5ns_ua tail_10ns_ua tail_20ns_ua tail_late_ua tail_settled_ua
print over_5ns_ua over_10ns_ua over_20ns_ua over_late_ua over_settled_ua boost_off_ua off_sink_ua iq_reducers_ua reducer_rest_ua
print ripple_mv ripple_mean_ua ripple_peak_ua ripple_after_ua
.endc
.end
