HULDO start-up after a 0.5 us gap in EN, with recalibration from a partly discharged output
* The second READY comes near 40 us, so the step at 46 us leaves the 5 us current window after it.
.param ten=0.5u tgap=22u tstep=46u tend=56u
.csparam tstep={tstep} tend={tend} level={vdd} edge=2
.include startup.inc
