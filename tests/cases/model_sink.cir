model sink: the amplifier sinks OUT into VSS and sources it from VIN
* The pass device is off and VOUT is forced 100 mV below and then above 1.2 V, against an output
* conductance of 10 uS to 0.7 V. Both rails also carry the FB side of the pair through the mirror's
* diode: 1.679 uA when sinking, 13.321 uA when sourcing. Sinking, OUT settles at 61.6 mV with 6.38 uA
* from OUT into VSS, which is the current the conductance draws from VSS, so that adds nothing to
* either rail. Sourcing, OUT settles at 1.678 V with 9.78 uA more drawn from VIN.
Vsupply VIN 0 1.8
Vground VSS 0 0
Vreference VREF 0 0.9
Vforce VOUT 0 1.1
Nloop VIN VSS VREF VOUT huldo_loop_sink
.model huldo_loop_sink huldo_loop ispec=1e-15 gout=10u out_rest=0.7 under_gain=0 over_gain=0 rdiv=15600
.control
set num_threads=1
op
let sink_supply_ua = -i(vsupply) * 1e6
let sink_ground_ua = (i(vground) - 1.1 / 15600) * 1e6
print sink_supply_ua sink_ground_ua
alter vforce dc = 1.3
op
let source_supply_ua = -i(vsupply) * 1e6
let source_ground_ua = (i(vground) - 1.3 / 15600) * 1e6
print source_supply_ua source_ground_ua
.endc
.end
