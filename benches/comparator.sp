comparator decision on 1 mV
* Inputs sit where the amplifier puts OUT and DIODE: 0.5 V at 1.6 V, 0.86 V at 1.8 V, 1.2 V at 2.0 V.
.param vcm={0.5+1.75*(vdd-1.6)}

* supplies, the comparator on its own source for its idle current
Vin vin 0 {vdd}
Vcomparator vin_comparator 0 {vdd}
Vss vss 0 0

* amplifier outputs, 1 MOhm and 0.15 pF each; the difference is +1, -1, +1 mV for the three trials
Vdiff diff 0 PWL(0 0.5m 1.7u 0.5m 1.71u -0.5m 3.7u -0.5m 3.71u 0.5m)
Bp sp 0 V={vcm+v(diff)}
Bn sn 0 V={vcm-v(diff)}
Rp sp inp 1Meg
Rn sn inn 1Meg
Cp inp 0 0.15p
Cn inn 0 0.15p

* clock gating as in the regulator, one strobe per trial at 1.25, 3.25 and 5.25 us
Vclock clock_source 0 PULSE(0 {vdd} 250n 2n 2n 248n 500n)
Rclock clock_source clock 50
Venable enable 0 PWL(0 0 1.124u 0 1.126u {vdd} 1.624u {vdd} 1.626u 0 3.124u 0 3.126u {vdd} 3.624u {vdd} 3.626u 0 5.124u 0 5.126u {vdd} 5.624u {vdd} 5.626u 0)
Xand clock enable vss vss vin vin clk sky130_fd_sc_hd__and2_1

X1 vin_comparator vss inp inn clk q comparator
Xload q vss vss vin vin q_buffered sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vin) v(inp) v(clk) v(q) i(vcomparator)
tran 0.5n 5.8u 0 0.1n
let rail = v(vin)
let strobe = v(clk)
let decision = v(q)
let plus_input = v(inp)
let drawn = -i(vcomparator)
.endc
.include measure_comparator.inc
.end
