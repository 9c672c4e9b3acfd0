noise measures, VOUT stuck at the supply: no figure
Vsource source 0 DC 0 AC 1
R1 source VOUT 1k
R2 VOUT 0 1k
.control
set vout_dc = 1.8
noise v(VOUT) Vsource dec 50 100 100k
.endc
.include ../../benches/measure_noise.inc
.end
