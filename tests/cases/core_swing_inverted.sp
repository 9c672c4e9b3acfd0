core swing measures, OUT falling as FB rises: no figure
Vfb fb 0 0.6
Bout amp 0 V=1.5-0.6*(1+tanh(40*(v(fb)-0.85)))
.control
dc vfb 0.6 0.9 5m
let out = v(amp)
let fb = v(fb)
let reference = 0.9
.endc
.include ../../benches/measure_core_swing.inc
.end
