* Core of the regulator: amplifier, trim DAC and both spike reducers, drawn as one block
.subckt huldo_core VIN VSS REF FB OUT DIODE VOUT NB PB BOOST_EN T0 T1 T2 T3 T4
Xea VIN VSS REF FB OUT DIODE TAIL NB ea $ error amplifier
Xdac VIN VSS OUT DIODE PB T0 T1 T2 T3 T4 trim_dac $ offset trim in the mirror load
Xunder VIN VSS VOUT REF OUT BOOST_EN NB spike_under $ pulls OUT down while VOUT falls
Xover VIN VSS VOUT OUT BOOST_EN NB spike_over $ pushes OUT up while VOUT rises
.ends
