core swing measures, no OUT vector (the node is amp, never given as out): must fail
Vfb fb 0 0.6
Bout amp 0 V=0.3+0.6*(1+tanh(40*(v(fb)-0.85)))
.control
dc vfb 0.6 0.9 5m
let fb = v(fb)
let reference = 0.9
.endc
.include ../../benches/measure_core_swing.inc
.end
