HULDO loop gain with ideal reducers, broken between the divider tap and the run switch
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 ac_supply=0 ac_reference=0 iload=0 boost=1
.include spike_ideal.spice
.include huldo_core.spice
.include ../../benches/operating.inc

* DC closes the loop through the inductor; AC drives the run switch alone
Lbreak FB_TAP FB_RUN 1g
Cinject FB_RUN inject 1
Vinject inject 0 0 AC 1
Rsense VOUT SENSE 0.001
Rtop VOUT DIV_TOP 0.001

.control
set num_threads=1
op
let vout_op = v(VOUT)
set vout_dc = "$&vout_op"
ac dec 40 1 100meg
let gain = -v(FB_TAP) / v(FB_RUN)
.endc
.include ../../benches/measure_loop.inc
