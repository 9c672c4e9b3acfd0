comparator measures: first decision wrong, largest kick in the middle
Vrail rail_n 0 1.8
Vstrobe strobe_n 0 PWL(0 0 1.25u 0 1.252u 1.8 1.5u 1.8 1.502u 0 3.25u 0 3.252u 1.8 3.5u 1.8 3.502u 0 5.25u 0 5.252u 1.8 5.5u 1.8 5.502u 0)
Vdecision decision_n 0 PWL(0 0 2u 0 2.002u 1.8 3.300u 1.8 3.302u 0 5.300u 0 5.302u 1.8)
Vinput input_n 0 PWL(0 0.85 1.05u 0.85 1.1u 0.88 1.15u 0.85 1.26u 0.85 1.27u 0.852 1.28u 0.85 1.29u 0.849 1.30u 0.85 2.45u 0.85 2.50u 0.86 3.26u 0.86 3.27u 0.866 3.28u 0.86 3.29u 0.857 3.30u 0.86 4.45u 0.86 4.50u 0.84 5.26u 0.84 5.27u 0.841 5.28u 0.84 5.29u 0.836 5.30u 0.84 5.8u 0.84)
Vdrawn drawn_n 0 PWL(0 0 3.25u 0 3.26u 50u 3.5u 50u 3.51u 0 3.9u 0 4u 100n 5u 200n 5.1u 0)
Rload rail_n 0 1k
.control
tran 1n 5.8u 0 10n
let rail = v(rail_n)
let strobe = v(strobe_n)
let decision = v(decision_n)
let plus_input = v(input_n)
let drawn = v(drawn_n)
.endc
.include ../../benches/measure_comparator.inc
.end
