core swing measures: OUT dips to 0.25 V at FB 0.7 V inside the sweep and rises to 1.2 V at REF
Vfb fb 0 0.6
Bout amp 0 V=0.25+0.5*(v(fb)-0.7)*(v(fb)-0.7)/0.01+0.5*(1+tanh(40*(v(fb)-0.85)))
.control
dc vfb 0.6 0.9 5m
let out = v(amp)
let fb = v(fb)
let reference = 0.9
.endc
.include ../../benches/measure_core_swing.inc
.end
