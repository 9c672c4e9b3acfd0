HULDO start-up, calibration, output error and quiescent current
.param ten=0.5u tgap=100u tstep=25u tend=35u
.csparam tstep={tstep} tend={tend} level={vdd} edge=1
.include startup.inc
