HULDO load step, 0 to 3 mA and back with 0.3 us edges
.param istep=3m
.include load_step.inc
