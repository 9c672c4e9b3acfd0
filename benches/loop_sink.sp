HULDO loop gain at VOUT under a current-sink load, by double injection between the pass device's drain and what senses VOUT
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 ac_supply=0 ac_reference=0 iload=0 boost=1 sink=1m
.include operating.inc
Rloop FB_TAP FB_RUN 0.001
Rtop SENSE DIV_TOP 0.001

* The sink has no conductance at 1.2 V. It fades out below 0.3 V, so that no operating point
* with VOUT below ground exists.
Bsink VOUT 0 I = ({sink}) * tanh(max(v(VOUT), 0) / 0.1)

* break between the pass device's drain with the rail and the sink (VOUT) and the divider's top
* with the reducers' input (SENSE)
Vtap VOUT BREAK 0
Vvoltage SENSE BREAK 0 AC 1
Icurrent 0 BREAK 0 AC 0

.control
set num_threads=1
set driven = SENSE
.endc
.include loop_injection.inc
.include measure_loop.inc
