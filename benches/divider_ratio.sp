HULDO feedback divider ratio, VOUT held at 1.2 V
* FB_TAP sees only the feedback switch's input at DC, so the tap is left with that capacitance alone
Vout VOUT 0 1.2
Xdivider VOUT FB_TAP 0 divider
Cswitch FB_TAP 0 10f

.control
set num_threads=1
save v(VOUT) v(FB_TAP) i(vout)
op
let input_v = v(VOUT)
let tap_v = v(FB_TAP)
let resistance_kohm = -input_v/i(vout)/1000
print resistance_kohm
.endc
.include measure_divider_ratio.inc
.end
