core swing measures, the sweep starts only 0.1 V below REF: no figure
Vfb fb 0 0.8
Bout amp 0 V=0.3+0.6*(1+tanh(40*(v(fb)-0.85)))
.control
dc vfb 0.8 0.9 5m
let out = v(amp)
let fb = v(fb)
let reference = 0.9
.endc
.include ../../benches/measure_core_swing.inc
.end
