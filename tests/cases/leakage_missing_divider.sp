leakage measures, no divider figure: must fail
Ileak 0 held 10u
Vheld held 0 1.2
Vdivider top 0 1.2
Rdivider top 0 30k
.control
op
let pass_leak_ua = 1e6*i(vheld)
.endc
.include ../../benches/measure_leakage.inc
.end
