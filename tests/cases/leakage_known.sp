leakage measures: 10 uA of leak against a 40 uA divider
Ileak 0 held 10u
Vheld held 0 1.2
Vdivider top 0 1.2
Rdivider top 0 30k
.control
op
let pass_leak_ua = 1e6*i(vheld)
let divider_ua = -1e6*i(vdivider)
.endc
.include ../../benches/measure_leakage.inc
.end
