startup ramp measures, READY falls after the load step: no start-up time
.param tstep=32u tend=42u
.csparam tstep={tstep} tend={tend} level=1.8
Vout out_n 0 PWL(0 0 16u 0 17u 1.2 18u 1.2 18.001u 1.22 20u 1.22 20.001u 1.2045 32u 1.2045 32.3u 1.1962 42u 1.1962)
Vready ready_n 0 PWL(0 0 23.25u 0 23.251u 1.8 36u 1.8 36.001u 0)
Vb4 b4 0 1.8
Vb3 b3 0 0
Vb2 b2 0 1.8
Vb1 b1 0 0
Vb0 b0 0 1.8
Rload out_n 0 1k
.control
tran 10n 42u
let out = v(out_n)
let ready = v(ready_n)
let bit0 = v(b0)
let bit1 = v(b1)
let bit2 = v(b2)
let bit3 = v(b3)
let bit4 = v(b4)
.endc
.include ../../benches/measure_startup_ramp.inc
.end
