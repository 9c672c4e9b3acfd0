slope-loop measures: gain of 10 between a 159 kHz high-pass and a 10 MHz low-pass
Vdrive drive 0 0 AC 1
Chigh drive high 1n
Rhigh high 0 1k
Eamp amp 0 high 0 10
Rlow amp low 1k
Clow low 0 15.9155p
.control
set vout_dc = 1.2
ac dec 200 1k 1g
let gain = v(low)
.endc
.include ../../review/measure_slope.inc
.end
