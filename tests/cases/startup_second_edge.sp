startup measures on the second EN edge: known answers
.param tstep=25u tend=35u
.csparam tstep={tstep} tend={tend} level=1.8 edge=2
Vout out_n 0 PWL(0 0 10u 1.2 12u 1.2 12.001u 1.22 13u 1.22 13.001u 1.201 25u 1.201 25.3u 1.195 35u 1.195)
Vready ready_n 0 PWL(0 0 3u 0 3.001u 1.8 5.1u 1.8 5.101u 0 24u 0 24.001u 1.8)
Venable enable_n 0 PWL(0 0 0.5u 0 0.501u 1.8 5u 1.8 5.001u 0 6u 0 6.001u 1.8)
Vb4 b4 0 1.8
Vb3 b3 0 0
Vb2 b2 0 1.8
Vb1 b1 0 1.8
Vb0 b0 0 0
Vdrawn drawn_n 0 PWL(0 0 19u 0 19.001u 100u)
Rload out_n 0 1k
.control
tran 10n 35u
let out = v(out_n)
let ready = v(ready_n)
let enable = v(enable_n)
let bit0 = v(b0)
let bit1 = v(b1)
let bit2 = v(b2)
let bit3 = v(b3)
let bit4 = v(b4)
let drawn = v(drawn_n)
.endc
.include ../../benches/measure_startup.inc
.end
