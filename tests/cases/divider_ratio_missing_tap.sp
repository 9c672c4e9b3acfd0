divider ratio measures, no tap vector: must fail
Vout top 0 1.2
Rtop top tap 1k
Rbottom tap 0 3k
.control
op
let input_v = v(top)
.endc
.include ../../benches/measure_divider_ratio.inc
.end
