* Slope-loop figures from the complex vector gain, which rises from zero like a differentiator,
* with vout_dc (VOUT at the operating point) set by the deck
.control
if abs($vout_dc - 1.2) gt 0.012
  echo "VOUT is $vout_dc V at the operating point, not within 12 mV of 1.2 V, so the slope loop has no figures"
else
  let gain_db = db(gain)
  let phase_deg = 180 / pi * cph(gain)
  let peak_db = vecmax(gain_db)
  print peak_db
  if peak_db gt 0
    meas ac fall_hz when gain_db=0 fall=last
    meas ac phase_at_fall find phase_deg at=$&fall_hz
    let slope_pm_deg = 180 + phase_at_fall
    print slope_pm_deg
  else
    echo "the slope loop gain stays below unity, so it cannot oscillate in small signal"
  end
end
.endc
