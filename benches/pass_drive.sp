HULDO pass stage drive: gate at 0.35 V, drain held 0.4 V below VIN
* 0.35 V is the lowest level of the amplifier's output that the core's gate_low row allows, so the current
* here is the most the stage can give at the full-load dropout of 0.4 V.
Vin VIN 0 {vdd}
Vgate GATE 0 0.35
Vdrain DRAIN 0 {vdd - 0.4}
Xpass VIN GATE DRAIN 0 pass

.control
set num_threads=1
save v(VIN) v(GATE) v(DRAIN) i(vdrain)
op
let source = v(VIN)
let gate = v(GATE)
let drain = v(DRAIN)
let drain_current = i(vdrain)
.endc
.include measure_pass_drive.inc
.end
