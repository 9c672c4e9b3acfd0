reducer measures, run ends before the rising edge is over: must fail
Vunder_pull under_pull_n 0 PWL(0u 20n 1.0u 20n 1.005u 5u 1.01u 30u 1.02u 60u 1.03u 80u 1.05u 40u 1.06u 20u 1.2u 3u 1.4u 30u 1.5u 4u 2.0u 2u 2.6u 20n 3.0u 20n 3.02u 1u 3.05u 20n 4.5u 20n)
Vover_push over_push_n 0 PWL(0u 5n 1.0u 5n 1.01u 0.5u 1.02u 5n 3.0u 5n 3.005u 2u 3.01u 10u 3.02u 25u 3.04u 45u 3.05u 38u 3.1u 10u 3.3u 20u 3.4u 8u 4.0u 4u 4.5u 0)
Vunder_pull_off under_pull_off_n 0 PWL(0u 0 1.01u 0.2u 1.02u 0 3.01u -0.4u 3.02u 0 4.5u 0)
Vover_push_off over_push_off_n 0 PWL(0u 0 1.01u -0.1u 1.02u 0 3.01u 0.3u 3.02u 0 4.5u 0)
Vunder_supply under_supply_n 0 PWL(0u 10u 1.0u 10u 1.02u 50u 1.1u 10u 4.5u 10u)
Vover_supply over_supply_n 0 PWL(0u 6.5u 3.0u 6.5u 3.02u 30u 3.1u 6.5u 4.5u 6.5u)
Rload under_pull_n 0 1k
.control
tran 0.5n 3.01u 0 0.5n
let under_pull = v(under_pull_n)
let over_push = v(over_push_n)
let under_pull_off = v(under_pull_off_n)
let over_push_off = v(over_push_off_n)
let under_supply = v(under_supply_n)
let over_supply = v(over_supply_n)
.endc
.include ../../benches/measure_reducer.inc
.end
