slope-loop measures, no such output node: must fail
Vdrive drive 0 0 AC 1
Chigh drive high 1n
Rhigh high 0 1k
Eamp amp 0 high 0 10
Rlow amp low 1k
Clow low 0 15.9155p
.control
set vout_dc = 1.2
ac dec 200 1k 1g
let gain = v(nothing)
.endc
.include ../../review/measure_slope.inc
.end
