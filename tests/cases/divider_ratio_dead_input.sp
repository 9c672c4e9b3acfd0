divider ratio measures: VOUT at 0 V, so no ratio may be printed
Vout top 0 0
Rtop top tap 1k
Rbottom tap 0 3k
.control
op
let input_v = v(top)
let tap_v = v(tap)
.endc
.include ../../benches/measure_divider_ratio.inc
.end
