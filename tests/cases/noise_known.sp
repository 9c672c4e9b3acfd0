noise measures: two 1 kOhm resistors in parallel at 27 C, 100 Hz to 100 kHz
Vsource source 0 DC 0 AC 1
R1 source VOUT 1k
R2 VOUT 0 1k
.control
set vout_dc = 1.205
noise v(VOUT) Vsource dec 50 100 100k
.endc
.include ../../benches/measure_noise.inc
.end
