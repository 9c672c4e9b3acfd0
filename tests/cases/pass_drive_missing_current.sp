pass drive measures, no drain current vector: must fail
Vsource src 0 1.8
Vgate gate 0 0.35
Vdrain drain 0 1.4
Idrive src drain 12.5m
.control
op
let source = v(src)
let gate = v(gate)
let drain = v(drain)
.endc
.include ../../benches/measure_pass_drive.inc
.end
