divider ratio measures: 1 kOhm over 3.012 kOhm, 0.0997 % above 0.75
Vout top 0 1.2
Rtop top tap 1k
Rbottom tap 0 3.012k
.control
op
let input_v = v(top)
let tap_v = v(tap)
.endc
.include ../../benches/measure_divider_ratio.inc
.end
