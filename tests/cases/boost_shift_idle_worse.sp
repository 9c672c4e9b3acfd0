boost-shift measures: known answers, the worst at no load and downward, the other load upward
.param tswitch=4u tend=9u
.csparam tswitch={tswitch} tend={tend}
Vidle idle_n 0 PWL(0 1.2019 4u 1.2019 4.2u 1.1950 5u 1.1999 9u 1.1999)
Vfull full_n 0 PWL(0 1.2006 4u 1.2006 4.2u 1.2100 5u 1.2014 9u 1.2014)
Rload idle_n 0 1k
.control
tran 1n 9u 0 1n
let idle = v(idle_n)
let full = v(full_n)
.endc
.include ../../benches/measure_boost_shift.inc
.end
