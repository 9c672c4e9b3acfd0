load-step measures, larger overshoot and a late ring: known answers
.param trise=2u tfall=8u tend=14u
.csparam trise={trise} tfall={tfall} tend={tend}
Vout out_n 0 PWL(0 1.2 2u 1.2 2.1u 1.18 2.2u 1.197 8u 1.197 8.1u 1.26 8.2u 1.2 10u 1.2 10.001u 1.21 10.5u 1.21 10.501u 1.2 14u 1.2)
Rload out_n 0 1k
.control
tran 5n 14u
let out = v(out_n)
.endc
.include ../../benches/measure_load_step.inc
.end
