boost-shift measures, VOUT 15 mV low at 10 mA with the reducers enabled: no figures
.param tswitch=4u tend=9u
.csparam tswitch={tswitch} tend={tend}
Vidle idle_n 0 PWL(0 1.2019 4u 1.2019 4.2u 1.2100 5u 1.2024 9u 1.2024)
Vfull full_n 0 PWL(0 1.185 4u 1.185 4.2u 1.1900 5u 1.1991 9u 1.1991)
Rload idle_n 0 1k
.control
tran 1n 9u 0 1n
let idle = v(idle_n)
let full = v(full_n)
.endc
.include ../../benches/measure_boost_shift.inc
.end
