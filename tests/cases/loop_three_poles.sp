loop measures: gain of 2 with three poles at 1 MHz, so a gain margin of 20 log 4 dB at sqrt(3) MHz
* |L| = 2 / (1 + x^2)^1.5 is 1 at x = 0.7664 (766 kHz), where the phase is -3 atan(x) = -112.4 degrees;
* the phase is -180 degrees at x = sqrt(3), where |L| = 2 / 8
Vdrive drive 0 0 AC 1
Eamp first 0 drive 0 2
Rfirst first pole1 1k
Cfirst pole1 0 159.155p
Ebuffer second 0 pole1 0 1
Rsecond second pole2 1k
Csecond pole2 0 159.155p
Ebuffer3 third 0 pole2 0 1
Rthird third pole3 1k
Cthird pole3 0 159.155p
.control
set vout_dc = 1.2
ac dec 200 10 1g
let gain = v(pole3)
.endc
.include ../../benches/measure_loop.inc
.end
