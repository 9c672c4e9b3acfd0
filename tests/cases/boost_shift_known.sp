boost-shift measures: known answers, the worst at 10 mA and downward, ripple that averages out
.param tswitch=4u tend=9u
.csparam tswitch={tswitch} tend={tend}
Vidle_level idle_level 0 PWL(0 1.2019 4u 1.2019 4.2u 1.2100 5u 1.2024 9u 1.2024)
Vfull_level full_level 0 PWL(0 1.2006 4u 1.2006 4.2u 1.1900 5u 1.1991 9u 1.1991)
* 2 mV peak-to-peak at no load once disabled, 4 mV at 10 mA while enabled, each ending on a crest
Bidle idle_n 0 V = v(idle_level) + 1m*cos(2*pi*5meg*time)*u(time-5u)
Bfull full_n 0 V = v(full_level) + 2m*cos(2*pi*5meg*time)*u(4u-time)
Rload idle_n 0 1k
.control
tran 1n 9u 0 1n
let idle = v(idle_n)
let full = v(full_n)
.endc
.include ../../benches/measure_boost_shift.inc
.end
