load-step measures, four extrema after the load falls and ripple at no load: known answers
.param trise=2u tfall=8u tend=14u
.csparam trise={trise} tfall={tfall} tend={tend}
Vbase base 0 PWL(0 1.2 2u 1.2 2.1u 1.16 2.3u 1.197 8u 1.197 8.05u 1.232 8.15u 1.185 8.3u 1.212
+ 8.45u 1.192 8.6u 1.203 8.8u 1.2 14u 1.2)
* 0.8 mV peak-to-peak at 10 mA, 4 mV at no load
Bout out_n 0 V = v(base) + 0.4m*sin(2*pi*5meg*time)*u(time-5.5u)*u(8u-time)
+ + 2m*sin(2*pi*5meg*time)*u(time-11u)
Rload out_n 0 1k
.control
tran 5n 14u
let out = v(out_n)
.endc
.include ../../benches/measure_load_step.inc
.end
