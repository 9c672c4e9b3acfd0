HULDO start-up with the load step moved from 25 to 35 us
.param ten=0.5u tgap=100u tstep=35u tend=45u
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
.endc
.include measure_startup.inc
