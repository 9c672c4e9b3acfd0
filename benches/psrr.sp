HULDO supply rejection at 100 kHz and 10 mA
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 ac_supply=1 ac_reference=0 iload=10m boost=1
.include operating.inc
Rloop FB_TAP FB_RUN 0.001
Rsense VOUT SENSE 0.001
Rtop VOUT DIV_TOP 0.001

.control
set num_threads=1
op
let vout_op = v(VOUT)
set vout_dc = "$&vout_op"
ac dec 20 100 10meg

* curve for the datasheet plot
let supply_db = vdb(VOUT)
wrdata psrr.txt supply_db
.endc
.include measure_psrr.inc
