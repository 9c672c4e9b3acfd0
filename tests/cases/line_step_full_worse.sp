line-step measures: known answers, the worst at 10 mA, dips on the rising edge and peaks on the falling one
.param tup=2u tdown=8u tend=14u
.csparam tup={tup} tdown={tdown} tend={tend}
Vidle_on idle_on_n 0 PWL(0 1.2 2u 1.2 2.5u 1.190 4u 1.2 8u 1.2 8.5u 1.212 10u 1.2 14u 1.2)
Vidle_off idle_off_n 0 PWL(0 1.2 2u 1.2 2.5u 1.214 4u 1.2 8u 1.2 8.5u 1.195 10u 1.2 14u 1.2)
Vfull_on full_on_n 0 PWL(0 1.2 2u 1.2 2.5u 1.226 4u 1.2 8u 1.2 8.5u 1.183 10u 1.2 14u 1.2)
Vfull_off full_off_n 0 PWL(0 1.2 2u 1.2 2.5u 1.221 4u 1.2 8u 1.2 8.5u 1.182 10u 1.2 14u 1.2)
Rload idle_on_n 0 1k
.control
tran 5n 14u
let idle_on = v(idle_on_n)
let idle_off = v(idle_off_n)
let full_on = v(full_on_n)
let full_off = v(full_off_n)
.endc
.include ../../benches/measure_line_step.inc
.end
