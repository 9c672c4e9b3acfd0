* Loop figures from the complex vector gain (the loop gain, positive at low frequency) and
* vout_dc (VOUT at the operating point) set by the deck
* The gain margin is the loop gain's magnitude below 0 dB where its phase first falls through
* -180 degrees. Where the phase stays above -180 degrees over the whole sweep, gm_db is the
* magnitude below 0 dB at the top of the sweep, a lower bound, and gm_bound is 1.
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

    * gain margin
    if vecmin(phase_deg) lt -180
      meas ac phase_cross_hz when phase_deg=-180 fall=1
      meas ac gain_at_cross find gain_db at=$&phase_cross_hz
      let gm_db = -gain_at_cross
      let gm_bound = 0
      print phase_cross_hz
    else
      echo "the phase stays above -180 degrees up to the top of the sweep, so gm_db is a lower bound"
      let gm_db = -gain_db[length(gain_db) - 1]
      let gm_bound = 1
    end
    print gm_db
    print gm_bound
  else
    echo "the loop gain is not positive at low frequency, so the loop has no phase margin"
  end
end
.endc
