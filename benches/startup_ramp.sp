HULDO start-up on a 10 us supply ramp with EN tied to VIN
* VIN ramps from 0 at t = 0, where t_ready_us starts. EN follows VIN through its source resistance, as
* logic on the same rail would, and the bias current comes from VIN with 0.2 V of headroom. The 0.9 V
* reference and the 2 MHz clock come from outside and run from t = 0, so REF stands above VIN early in
* the ramp. The kit buffers on VIN pass the clock and EN on at the rail's level, and the logic's input
* bridges switch at half the corner's supply, so the logic leaves reset halfway up the ramp.
.param tramp=10u tstep=32u tend=42u
.csparam tstep={tstep} tend={tend} level={vdd}

Vsupply VIN 0 PWL(0 0 {tramp} {vdd})
Renable VIN EN 50
Bbias VIN IBIAS I = (5u * max(0, min(1, (v(VIN) - v(IBIAS)) / 0.2)))

.include power_up.inc
.include measure_startup_ramp.inc
