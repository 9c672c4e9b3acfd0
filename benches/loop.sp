HULDO loop gain by double injection between the divider tap and the run switch
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 ac_supply=0 ac_reference=0 iload=0 boost=1
.include operating.inc

* The divider's 3 kOhm at FB_TAP drives the large gates at FB, so a voltage injection alone would
* leave out part of the lag into FB.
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

* curve for the datasheet plot
.control
let gain_db = db(gain)
let gain_deg = 180 / pi * cph(gain)
wrdata loop.txt gain_db gain_deg
.endc
.include measure_loop.inc
