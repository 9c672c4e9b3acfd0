* Logic figures from the vectors rail, enable, hold, short, compare_enable, boost, ready,
* bit0..bit4 (trim) and strobe (comparator clock); EN rises near 1 us and the comparator
* stand-in answers 1 0 1 1 0
.control
meas tran supply find rail at=19.5u
let half = supply / 2

* Reset levels, with an unknown output at mid-supply counted as wrong. The cosim wrapper forces its
* reset over the first 2 ps and the bridges' edges take 1 ns, so the window opens at 5 ns.
let window = time gt 5n and time lt 1u
let reset_errors = vecmax(window and (hold lt 0.9 * supply))
let reset_errors = reset_errors + vecmax(window and (short + compare_enable + boost + ready gt 0.1 * supply))
let reset_errors = reset_errors + vecmax(window and (bit0 + bit1 + bit2 + bit3 + bit4 gt 0.1 * supply))

* start-up
meas tran t_enable when enable=$&half rise=1
meas tran t_ready when ready=$&half rise=1
meas tran strobe_area integ strobe from=1u to=20u
let t_ready_us = (t_ready - t_enable) * 1e6
* Each clean strobe is one 250 ns high phase of CLK, so its area counts the pulses.
let pulses = strobe_area / (supply * 250n)

* code after READY
meas tran level0 find bit0 at=19.5u
meas tran level1 find bit1 at=19.5u
meas tran level2 find bit2 at=19.5u
meas tran level3 find bit3 at=19.5u
meas tran level4 find bit4 at=19.5u
let code = 16*(level4 gt half) + 8*(level3 gt half) + 4*(level2 gt half) + 2*(level1 gt half) + (level0 gt half)
let errors = (level4 lt half) + (level3 gt half) + (level2 lt half) + (level1 lt half) + (level0 gt half)

print code
print errors
print t_ready_us
print pulses
print reset_errors
.endc
