core swing measures: OUT = 0.3 + 1.2 (1 + tanh(40 (FB - 0.85))) / 2, lowest 0.30000 V at FB 0.6 V
Vfb fb 0 0.6
Bout amp 0 V=0.3+0.6*(1+tanh(40*(v(fb)-0.85)))
.control
dc vfb 0.6 0.9 5m
let out = v(amp)
let fb = v(fb)
let reference = 0.9
.endc
.include ../../benches/measure_core_swing.inc
.end
