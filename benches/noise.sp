HULDO output noise at 10 mA, 100 Hz to 100 kHz, reference excluded
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 ac_supply=0 ac_reference=1 iload=10m boost=1
.include operating.inc
Rloop FB_TAP FB_RUN 0.001
Rsense VOUT SENSE 0.001
Rtop VOUT DIV_TOP 0.001

.control
set num_threads=1
op
let vout_op = v(VOUT)
set vout_dc = "$&vout_op"
noise v(VOUT) Vref_source dec 50 100 100k

* density for the datasheet plot
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.include measure_noise.inc
