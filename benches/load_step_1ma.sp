HULDO load step, 0 to 1 mA and back with 0.3 us edges
.param istep=1m
.include load_step.inc
