* Load step from no load to {istep} and back with 0.3 us edges, set by the deck that includes this
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 ac_supply=0 ac_reference=0 iload=0
.param trise=2u tfall=8u tend=14u boost=1
.csparam trise={trise} tfall={tfall} tend={tend}
.include operating.inc
Rloop FB_TAP FB_RUN 0.001
Rsense VOUT SENSE 0.001
Rtop VOUT DIV_TOP 0.001
Iload VOUT 0 PWL(0 0 {trise} 0 {trise+0.3u} {istep} {tfall} {istep} {tfall+0.3u} 0)

.control
set num_threads=1
save VOUT
tran 1n $&tend 0 5n
let out = v(VOUT)
.endc
.include measure_load_step.inc
