core gain measures, OUT never above 1.1 V so the pass current never falls to 1 mA: no figure
Vfb fb 0 0.9
Bout out 0 V=0.7+0.4*tanh(300*(v(fb)-0.9))
.control
dc vfb 0.88 0.92 50u
let out = v(out)
let load_ma = exp((1.2 - out)/0.05)
let reference = 0.898
.endc
.include ../../benches/measure_core_gain.inc
.end
