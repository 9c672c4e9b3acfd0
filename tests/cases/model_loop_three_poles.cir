loop measures: gain of 2 with three equal poles at 1 MHz
* By hand: the phase reaches -180 degrees where each pole gives 60, at sqrt(3) MHz, where the gain
* is 2 / 8, so the gain margin is 20 log10(4) = 12.04 dB. The gain is 1 where (1 + x^2)^1.5 = 2,
* x = 0.7664, so the crossover is at 766.4 kHz and the phase margin 180 - 3 atan(x) = 67.58 degrees.
Vdrive drive 0 0 AC 1
Eamp first 0 drive 0 2
Rfirst first pole1 1k
Cfirst pole1 0 159.155p
Ebuffer1 second 0 pole1 0 1
Rsecond second pole2 1k
Csecond pole2 0 159.155p
Ebuffer2 third 0 pole2 0 1
Rthird third pole3 1k
Cthird pole3 0 159.155p
.control
set vout_dc = 1.2
ac dec 200 10k 100meg
let gain = v(pole3)
.endc
.include ../../benches/measure_loop.inc
.end
