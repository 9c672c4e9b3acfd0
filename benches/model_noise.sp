* HULDO model fit: output noise density of the regulator at 10 mA, reference excluded
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 ac_supply=0 ac_reference=1 iload=10m boost=1
.include operating.inc
Rloop FB_TAP FB_RUN 0.001
Rsense VOUT SENSE 0.001

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_op = v(VOUT)
print vout_op
noise v(VOUT) Vref_source dec 20 100 100k
setplot noise1
let density = onoise_spectrum
wrdata noise_density.txt density
setplot noise2
let noise_uvrms = onoise_total * 1e6
print noise_uvrms
.endc
