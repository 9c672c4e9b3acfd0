* Loop gain by double injection at a break: Vtap from the driving side into BREAK, Vvoltage from the
* driven side (the node that the deck names in the variable driven) into BREAK, and Icurrent into
* BREAK. The voltage ratio and the current ratio are each loaded by the impedances on either side,
* and their combination is not (Middlebrook).
.control
op
let vout_op = v(VOUT)
set vout_dc = "$&vout_op"

* voltage injection, then current injection
ac dec 40 1 100meg
let voltage_ratio = -v(BREAK) / v($driven)
alter vvoltage ac = 0
alter icurrent ac = 1
ac dec 40 1 100meg
let current_ratio = i(vtap) / i(vvoltage)
let voltage_ratio = ac1.voltage_ratio
let gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
.endc
