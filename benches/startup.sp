HULDO start-up, calibration, output error and quiescent current
.param ten=0.5u tgap=100u tstep=25u tend=35u
.csparam tstep={tstep} tend={tend} level={vdd} edge=1
.include startup.inc

.control
set num_threads=1
save VOUT READY EN v(xdut.t0_d) v(xdut.t1_d) v(xdut.t2_d) v(xdut.t3_d) v(xdut.t4_d) i(vsupply)
tran 5n $&tend 0 20n
let out = v(VOUT)
let ready = v(READY)
let enable = v(EN)
let bit0 = v(xdut.t0_d)
let bit1 = v(xdut.t1_d)
let bit2 = v(xdut.t2_d)
let bit3 = v(xdut.t3_d)
let bit4 = v(xdut.t4_d)
let drawn = -i(vsupply)

* waveforms for the datasheet plot
let high = level / 2
let trim_code = 16*(bit4 gt high) + 8*(bit3 gt high) + 4*(bit2 gt high) + 2*(bit1 gt high) + (bit0 gt high)
wrdata startup.txt out ready trim_code
.endc
.include measure_startup.inc
