psrr measures, VOUT 13 mV low at the operating point: no figure
Vsupply supply 0 DC 1.8 AC 1
R1 supply VOUT 9k
R2 VOUT 0 1k
.control
set vout_dc = 1.187
ac dec 20 10k 1meg
.endc
.include ../../benches/measure_psrr.inc
.end
