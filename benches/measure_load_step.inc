* Load-step figures from the vector out, with trise, tfall and tend from .csparam
.control
let t_rise_ref = trise - 0.1u
let t_fall_ref = tfall - 0.1u

* peaks against the level just before each edge
meas tran v_idle find out at=$&t_rise_ref
meas tran v_full find out at=$&t_fall_ref
meas tran v_low min out from=$&trise to=$&tfall
meas tran v_high max out from=$&tfall to=$&tend
let undershoot_mv = (v_idle - v_low) * 1000
let overshoot_mv = (v_high - v_full) * 1000
print undershoot_mv
print overshoot_mv

* settling into 6 mV of the level held at the end of each window; a ring that lasts
* the whole window gives the window's length
meas tran v_idle_end find out at=$&tend
let out_rise = (abs(out - v_full) gt 6m) and (time gt trise) and (time lt t_fall_ref)
let out_fall = (abs(out - v_idle_end) gt 6m) and (time gt tfall)
meas tran t_out_rise when out_rise=0.5 fall=last
meas tran t_out_fall when out_fall=0.5 fall=last
let settle_us = max(t_out_rise - trise, t_out_fall - tfall) * 1e6
print settle_us
.endc
