logic measures, no strobe vector: must fail
* EN rises through 0.9 V at 1.001 us and READY at 18.751 us; five 250 ns strobes after 1 us and
* one before; a HOLD glitch before 5 ns and a SHORT edge after 1 us lie outside the reset window
Vrail rail_n 0 1.8
Venable enable_n 0 PWL(0 0 1u 0 1.002u 1.8)
Vhold hold_n 0 PWL(0 1.8 1n 0.5 3n 1.8 16u 1.8 16.002u 0)
Vshort short_n 0 PWL(0 0 1.2u 0 1.202u 1.8 16u 1.8 16.002u 0)
Vcompare compare_n 0 PWL(0 0 4u 0 4.002u 1.8 16u 1.8 16.002u 0)
Vboost boost_n 0 PWL(0 0 18.75u 0 18.752u 1.8)
Vready ready_n 0 PWL(0 0 18.75u 0 18.752u 1.8)
Vb4 b4 0 PWL(0 0 4u 0 4.002u 1.8)
Vb3 b3 0 PWL(0 0 6u 0 6.002u 1.8 8u 1.8 8.002u 0)
Vb2 b2 0 PWL(0 0 8u 0 8.002u 1.8)
Vb1 b1 0 PWL(0 0 10u 0 10.002u 1.8)
Vb0 b0 0 PWL(0 0 12u 0 12.002u 1.8 14u 1.8 14.002u 0)
Vstrobe strobe_n 0 PULSE(0 1.8 0.5u 2n 2n 248n 2u 6)
Rload rail_n 0 1k
.control
tran 1n 20u 0 5n
let rail = v(rail_n)
let enable = v(enable_n)
let hold = v(hold_n)
let short = v(short_n)
let compare_enable = v(compare_n)
let boost = v(boost_n)
let ready = v(ready_n)
let bit0 = v(b0)
let bit1 = v(b1)
let bit2 = v(b2)
let bit3 = v(b3)
let bit4 = v(b4)
.endc
.include ../../benches/measure_cosim.inc
.end
