* Core with the transistor amplifier and trim DAC, and the ideal reducers of spike_ideal.spice
.subckt huldo_core VIN VSS REF FB OUT DIODE VOUT NB PB BOOST_EN T0 T1 T2 T3 T4
Xea VIN VSS REF FB OUT DIODE TAIL NB ea
Xdac VIN VSS OUT DIODE PB T0 T1 T2 T3 T4 trim_dac
Xunder VIN VSS VOUT REF OUT BOOST_EN NB spike_under
Xover VIN VSS VOUT OUT BOOST_EN NB spike_over
.ends
