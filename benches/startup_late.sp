HULDO start-up with the load step moved from 25 to 35 us
.param ten=0.5u tgap=100u tstep=35u tend=45u
.csparam tstep={tstep} tend={tend} level={vdd} edge=1
.include startup.inc
