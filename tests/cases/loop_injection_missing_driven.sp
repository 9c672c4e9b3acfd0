loop measures: double injection where the deck names no driven node, which must fail
Rload FB_RUN 0 1k
Eamp first 0 FB_RUN 0 -4
Rfirst first pole1 1k
Cfirst pole1 0 159.155p
Ebuffer second 0 pole1 0 1
Rsecond second pole2 1k
Csecond pole2 0 159.155p
Ebuffer3 third 0 pole2 0 1
Rthird third pole3 1k
Cthird pole3 0 159.155p
Ebuffer4 drive 0 pole3 0 1
Rsource drive FB_TAP 1k
Vtap FB_TAP BREAK 0
Vvoltage FB_RUN BREAK 0 AC 1
Icurrent 0 BREAK 0 AC 0
Vout_level VOUT 0 1.2
.include ../../benches/loop_injection.inc
.include ../../benches/measure_loop.inc
.end
