pass drive measures, the gate at 0.2 V, below the amplifier's lowest level: no figure
Vsource src 0 1.8
Vgate gate 0 0.2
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
