pass drive measures: 12.5 mA from a 1.8 V source into a drain held at 1.4 V, gate at 0.35 V
Vsource src 0 1.8
Vgate gate 0 0.35
Vdrain drain 0 1.4
Idrive src drain 12.5m
.control
op
let source = v(src)
let gate = v(gate)
let drain = v(drain)
let drain_current = i(vdrain)
.endc
.include ../../benches/measure_pass_drive.inc
.end
