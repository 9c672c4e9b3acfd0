divider ratio measures: the same divider fed from its lower end, a ratio of 1/4.012
Vout top 0 1.2
Rbottom top tap 3.012k
Rtop tap 0 1k
.control
op
let input_v = v(top)
let tap_v = v(tap)
.endc
.include ../../benches/measure_divider_ratio.inc
.end
