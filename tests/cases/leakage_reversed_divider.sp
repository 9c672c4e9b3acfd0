leakage measures, a divider current of the wrong sign: no figure
Ileak 0 held 10u
Vheld held 0 1.2
Vdivider top 0 1.2
Idivider 0 top 40u
.control
op
let pass_leak_ua = 1e6*i(vheld)
let divider_ua = -1e6*i(vdivider)
.endc
.include ../../benches/measure_leakage.inc
.end
