* HULDO model fit: loop gain of the regulator at the fit's load, by double injection as in the loop bench
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 ac_supply=0 ac_reference=0 boost=1
.include operating.inc
Vtap FB_TAP BREAK 0
Vvoltage FB_RUN BREAK 0 AC 1
Icurrent 0 BREAK 0 AC 0
Rsense VOUT SENSE 0.001
Rtop VOUT DIV_TOP 0.001

.control
set num_threads=1
set driven = FB_RUN
.endc
.include loop_injection.inc
.include measure_loop.inc
