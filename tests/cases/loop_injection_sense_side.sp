loop measures: double injection with the driven side named by the deck, as the current-sink loop bench names SENSE
* The loop of loop_double_injection, broken at a node called SENSE with 2 kOhm to ground on the
* driven side, 500 Ohm from the poles' output on the driving side and a gain of 2.5, so the loop gain is
* 2 / (1 + jx)^3 again: 766.4 kHz, 67.6 degrees, 12.04 dB.
Rload SENSE 0 2k
Eamp first 0 SENSE 0 -2.5
Rfirst first pole1 1k
Cfirst pole1 0 159.155p
Ebuffer second 0 pole1 0 1
Rsecond second pole2 1k
Csecond pole2 0 159.155p
Ebuffer3 third 0 pole2 0 1
Rthird third pole3 1k
Cthird pole3 0 159.155p
Ebuffer4 drive 0 pole3 0 1
Rsource drive VOUT_SIDE 500
Vtap VOUT_SIDE BREAK 0
Vvoltage SENSE BREAK 0 AC 1
Icurrent 0 BREAK 0 AC 0
Vout_level VOUT 0 1.2
.control
set driven = SENSE
.endc
.include ../../benches/loop_injection.inc
.include ../../benches/measure_loop.inc
.end
