* Loop figures from the complex vector gain (the loop gain, positive at low frequency) and
* vout_dc (VOUT at the operating point) set by the deck
.control
if abs($vout_dc - 1.2) gt 0.012
  echo "VOUT is $vout_dc V at the operating point, not within 12 mV of 1.2 V, so the loop has no figures"
else
  let gain_db = db(gain)
  let phase_deg = 180 / pi * cph(gain)
  let phase_low = phase_deg[0]
  meas ac ugf_hz when gain_db=0 fall=1
  meas ac phase_at_ugf find phase_deg at=$&ugf_hz
  if abs(phase_low) lt 45
    let pm_deg = 180 + phase_at_ugf
    print ugf_hz
    print pm_deg
  else
    echo "the loop gain is not positive at low frequency, so the loop has no phase margin"
  end
end
.endc
