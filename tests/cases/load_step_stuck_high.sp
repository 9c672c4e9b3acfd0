load-step measures, VOUT held 50 mV high before the edges: no figures
.param trise=2u tfall=8u tend=14u
.csparam trise={trise} tfall={tfall} tend={tend}
Vout out_n 0 PWL(0 1.25 2u 1.25 2.2u 1.24 2.5u 1.247 8u 1.247 8.1u 1.26 8.4u 1.25 14u 1.25)
Rload out_n 0 1k
.control
tran 5n 14u
let out = v(out_n)
.endc
.include ../../benches/measure_load_step.inc
.end
