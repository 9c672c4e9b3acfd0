HULDO slope loop gain, broken at the reducers' coupling capacitors with the main loop closed
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 ac_supply=0 ac_reference=0 iload=0 boost=1
.include ../benches/operating.inc
Rloop FB_TAP FB_RUN 0.001
Rtop VOUT DIV_TOP 0.001

* DC holds SENSE at VOUT through the inductor; AC drives the reducers' input alone
Lbreak VOUT SENSE 1g
Cinject SENSE inject 1
Vinject inject 0 0 AC 1

.control
set num_threads=1
op
let vout_op = v(VOUT)
set vout_dc = "$&vout_op"
ac dec 40 1k 1g
let gain = -v(VOUT) / v(SENSE)
.endc
.include measure_slope.inc
