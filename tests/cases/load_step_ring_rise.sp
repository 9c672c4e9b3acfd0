load-step measures, three extrema after the load rises and ripple at 10 mA: known answers
.param trise=2u tfall=8u tend=14u
.csparam trise={trise} tfall={tfall} tend={tend}
* The minimum at 2.05 us wobbles by under 1 mV, which must count as one extremum.
Vbase base 0 PWL(0 1.2 2u 1.2 2.05u 1.150 2.06u 1.1505 2.07u 1.1502 2.08u 1.1508 2.2u 1.215 2.35u 1.188
+ 2.5u 1.201 2.6u 1.193 2.7u 1.197 8u 1.197 8.1u 1.227 8.25u 1.19 8.4u 1.2 14u 1.2)
* 3 mV peak-to-peak at 10 mA, 0.8 mV at no load
Bout out_n 0 V = v(base) + 1.5m*sin(2*pi*5meg*time)*u(time-5.5u)*u(8u-time)
+ + 0.4m*sin(2*pi*5meg*time)*u(time-11u)
Rload out_n 0 1k
.control
tran 5n 14u
let out = v(out_n)
.endc
.include ../../benches/measure_load_step.inc
.end
