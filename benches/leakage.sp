pass device leakage against the divider current, gate held at VIN
* During hold the pass gate sits at VIN. At no load the regulator stays in regulation only while the
* pass device's leak at VOUT = 1.2 V is well below the current the divider draws.
Vin vin 0 {vdd}
Vheld vout_held 0 1.2
X1 vin vin vout_held 0 pass
Vdivider vout_divider 0 1.2
X2 vout_divider tap 0 divider

* pass device at the start of calibration, VOUT still at 0 V
Vstart vout_start 0 0
X3 vin vin vout_start 0 pass

.control
set num_threads=1
op
let pass_leak_ua = 1e6*i(vheld)
let divider_ua = -1e6*i(vdivider)
let start_leak_ua = 1e6*i(vstart)
print start_leak_ua
.endc
.include measure_leakage.inc
.end
