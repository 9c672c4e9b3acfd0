pass drive measures, the drain held at 0.4 V and not 0.4 V below the source: no figure
Vsource src 0 1.8
Vgate gate 0 0.35
Vdrain drain 0 0.4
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
