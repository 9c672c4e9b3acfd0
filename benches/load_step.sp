HULDO load step, 0 to 10 mA and back with 0.3 us edges
.param istep=10m
.include load_step.inc

.control
* waveform for the datasheet plot
wrdata load_step.txt out
.endc
