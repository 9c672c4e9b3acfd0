line-step measures, no vector at 10 mA with the reducers disabled: must fail
.param tup=2u tdown=8u tend=14u
.csparam tup={tup} tdown={tdown} tend={tend}
Vidle_on idle_on_n 0 PWL(0 1.2 2u 1.2 2.5u 1.230 4u 1.203 8u 1.203 8.5u 1.178 10u 1.2 14u 1.2)
Vidle_off idle_off_n 0 PWL(0 1.2 2u 1.2 2.5u 1.222 4u 1.203 8u 1.203 8.5u 1.183 10u 1.2 14u 1.2)
Vfull_on full_on_n 0 PWL(0 1.2 2u 1.2 2.5u 1.215 4u 1.203 8u 1.203 8.5u 1.172 10u 1.2 14u 1.2)
Rload idle_on_n 0 1k
.control
tran 5n 14u
let idle_on = v(idle_on_n)
let idle_off = v(idle_off_n)
let full_on = v(full_on_n)
.endc
.include ../../benches/measure_line_step.inc
.end
