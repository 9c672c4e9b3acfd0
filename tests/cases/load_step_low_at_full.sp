load-step measures, VOUT 20 mV low at 10 mA before the falling edge: no figures
.param trise=2u tfall=8u tend=14u
.csparam trise={trise} tfall={tfall} tend={tend}
Vout out_n 0 PWL(0 1.2 2u 1.2 2.2u 1.15 2.5u 1.18 8u 1.18 8.1u 1.21 8.4u 1.2 14u 1.2)
Rload out_n 0 1k
.control
tran 5n 14u
let out = v(out_n)
.endc
.include ../../benches/measure_load_step.inc
.end
