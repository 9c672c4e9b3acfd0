* Comparator figures from the vectors rail, strobe (CLK), decision (Q), plus_input (INP) and
* drawn (comparator supply current); strobes at 1.25, 3.25 and 5.25 us want Q high, low, high
.control
meas tran supply find rail at=10n
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* decisions, read after the strobe has ended so that the latch must hold them
meas tran q1 find decision at=1.7u
meas tran q2 find decision at=3.7u
meas tran q3 find decision at=5.7u
let errors = (q1 lt half) + (q2 gt half) + (q3 lt half)
print errors

* decision time, CLK rising to Q within 10% of its rail, trials two and three
meas tran clk2 when strobe=half rise=2
meas tran clk3 when strobe=half rise=3
meas tran qfall when decision=low fall=1 from=3.2u
meas tran qrise when decision=high rise=1 from=5.2u
let decision_ns = 1e9*max(qfall-clk2, qrise-clk3)
print decision_ns

* kickback on INP around each strobe
meas tran base1 find plus_input at=1.24u
meas tran base2 find plus_input at=3.24u
meas tran base3 find plus_input at=5.24u
let input_v = base1
print input_v
meas tran high1 max plus_input from=1.24u to=1.7u
meas tran low1 min plus_input from=1.24u to=1.7u
meas tran high2 max plus_input from=3.24u to=3.7u
meas tran low2 min plus_input from=3.24u to=3.7u
meas tran high3 max plus_input from=5.24u to=5.7u
meas tran low3 min plus_input from=5.24u to=5.7u
let kick1 = max(high1-base1, base1-low1)
let kick2 = max(high2-base2, base2-low2)
let kick3 = max(high3-base3, base3-low3)
let kick_mv = 1e3*max(kick1, max(kick2, kick3))
print kick_mv

* idle supply current with CLK low, between trials
meas tran idle avg drawn from=4.0u to=5.0u
let idle_na = 1e9*idle
print idle_na
.endc
