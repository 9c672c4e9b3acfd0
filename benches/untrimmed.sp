HULDO output error before trim, code 16
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 ac_supply=0 ac_reference=0
.include operating.inc
Rloop FB_TAP FB_RUN 0.001
Iload VOUT 0 0

.control
set num_threads=1
save VOUT
dc Iload 0 10m 10m
let vout_idle = v(VOUT)[0]
let vout_full = v(VOUT)[1]
let error_mv = max(abs(vout_idle - 1.2), abs(vout_full - 1.2)) * 1000
print error_mv
.endc
