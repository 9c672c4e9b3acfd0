* Reducer figures from the vectors under_pull (current the undershoot reducer pulls from OUT),
* over_push (current the overshoot reducer pushes into OUT), under_pull_off and over_push_off (the
* same with BOOST_EN low) and under_supply, over_supply (drawn from VIN); falling VOUT at 1.0 us, rising at 3.0 us
.control

* at rest, no load
meas tran under_rest avg under_pull from=0.9u to=0.99u
meas tran over_rest avg over_push from=0.9u to=0.99u
meas tran under_drawn avg under_supply from=0.9u to=0.99u
meas tran over_drawn avg over_supply from=0.9u to=0.99u
let under_rest_ua = 1e6*under_rest
let over_rest_ua = 1e6*over_rest
let under_supply_ua = 1e6*under_drawn
let over_supply_ua = 1e6*over_drawn
print under_rest_ua over_rest_ua under_supply_ua over_supply_ua

* undershoot reducer on the falling edge
meas tran under_5 find under_pull at=1.005u
meas tran under_10 find under_pull at=1.01u
meas tran under_20 find under_pull at=1.02u
meas tran under_50 find under_pull at=1.05u
meas tran under_top max under_pull from=1.0u to=3.0u
meas tran under_left find under_pull at=2.3u
let under_5ns_ua = 1e6*under_5
let under_10ns_ua = 1e6*under_10
let under_20ns_ua = 1e6*under_20
let under_50ns_ua = 1e6*under_50
let under_peak_ua = 1e6*under_top
let under_after_ua = 1e6*under_left
print under_5ns_ua under_10ns_ua under_20ns_ua under_50ns_ua under_peak_ua under_after_ua

* overshoot reducer on the rising edge
meas tran over_5 find over_push at=3.005u
meas tran over_10 find over_push at=3.01u
meas tran over_20 find over_push at=3.02u
meas tran over_50 find over_push at=3.05u
meas tran over_top max over_push from=3.0u to=4.5u
meas tran over_left find over_push at=4.3u
let over_5ns_ua = 1e6*over_5
let over_10ns_ua = 1e6*over_10
let over_20ns_ua = 1e6*over_20
let over_50ns_ua = 1e6*over_50
let over_peak_ua = 1e6*over_top
let over_after_ua = 1e6*over_left
print over_5ns_ua over_10ns_ua over_20ns_ua over_50ns_ua over_peak_ua over_after_ua

* each reducer on the other edge, where its current drives VOUT further
meas tran under_other max under_pull from=3.0u to=4.5u
meas tran over_other max over_push from=1.0u to=3.0u
let under_wrong_edge_ua = 1e6*under_other
let over_wrong_edge_ua = 1e6*over_other
print under_wrong_edge_ua over_wrong_edge_ua

* BOOST_EN low, largest current either way
meas tran under_off_high max under_pull_off from=0.9u to=4.5u
meas tran under_off_low min under_pull_off from=0.9u to=4.5u
meas tran over_off_high max over_push_off from=0.9u to=4.5u
meas tran over_off_low min over_push_off from=0.9u to=4.5u
let under_off_ua = 1e6*max(under_off_high, -under_off_low)
let over_off_ua = 1e6*max(over_off_high, -over_off_low)
print under_off_ua over_off_ua
.endc
