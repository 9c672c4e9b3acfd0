* Start-up from a steady supply, with EN from a source of its own; a deck sets ten, tgap, tstep,
* tend and, through .csparam, tstep, tend, level and edge before it includes this file
Vsupply VIN 0 {vdd}

* bias and enable through their source impedances
Ibias VIN_BIAS IBIAS 5u
Vbias_rail VIN_BIAS 0 {vdd}
Venable enable_source 0 PWL(0 0 {ten} 0 {ten+2n} {vdd} {tgap} {vdd} {tgap+2n} 0 {tgap+0.5u} 0 {tgap+0.5u+2n} {vdd})
Renable enable_source EN 50

.include power_up.inc
.include measure_startup.inc
