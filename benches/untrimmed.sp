HULDO output error before trim, code 16
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 ac_supply=0 ac_reference=0 iload=0 boost=1
.include operating.inc
Rloop FB_TAP FB_RUN 0.001
Rsense VOUT SENSE 0.001
Rtop VOUT DIV_TOP 0.001

.control
set num_threads=1
save VOUT
op
let idle = v(VOUT)
set vout_idle = "$&idle"
alterparam iload=10m
reset
op
let vout_full = v(VOUT)
let vout_idle = $vout_idle
let error_mv = max(abs(vout_idle - 1.2), abs(vout_full - 1.2)) * 1000
print error_mv
.endc
