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
meas tran supply find v(vin) at=10n
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* decisions, read after the strobe has ended so that the latch must hold them
meas tran q1 find v(q) at=1.7u
meas tran q2 find v(q) at=3.7u
meas tran q3 find v(q) at=5.7u
let errors = (q1 lt half) + (q2 gt half) + (q3 lt half)
print errors

* decision time, CLK rising to Q within 10% of its rail, trials two and three
meas tran clk2 when v(clk)=half rise=2
meas tran clk3 when v(clk)=half rise=3
meas tran qfall when v(q)=low fall=1 from=3.2u
meas tran qrise when v(q)=high rise=1 from=5.2u
let decision_ns = 1e9*max(qfall-clk2, qrise-clk3)
print decision_ns

* kickback on INP around each strobe
meas tran base1 find v(inp) at=1.24u
meas tran base2 find v(inp) at=3.24u
meas tran base3 find v(inp) at=5.24u
meas tran high1 max v(inp) from=1.24u to=1.7u
meas tran low1 min v(inp) from=1.24u to=1.7u
meas tran high2 max v(inp) from=3.24u to=3.7u
meas tran low2 min v(inp) from=3.24u to=3.7u
meas tran high3 max v(inp) from=5.24u to=5.7u
meas tran low3 min v(inp) from=5.24u to=5.7u
let kick1 = max(high1-base1, base1-low1)
let kick2 = max(high2-base2, base2-low2)
let kick3 = max(high3-base3, base3-low3)
let kick_mv = 1e3*max(kick1, max(kick2, kick3))
print kick_mv

* idle supply current with CLK low, between trials
meas tran idle avg i(vcomparator) from=4.0u to=5.0u
let idle_na = -1e9*idle
print idle_na
.endc
.end
