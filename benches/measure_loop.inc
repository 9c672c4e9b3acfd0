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

    * Gain margin wherever the loop gain crosses the negative real axis (the phase passes -180 degrees,
    * or -540 and so on), interpolated between points, with the worst kept. A phase that never gets
    * there within the sweep gives no gm_db and says so, since the margin then lies beyond the sweep.
    let points = length(gain)
    let index = 1
    let crossings = 0
    let crossing_db = -1000
    while index lt points
      let before = imag(gain[index - 1])
      let after = imag(gain[index])
      let behind = real(gain[index - 1]) lt 0 and real(gain[index]) lt 0
      if behind and ((before gt 0 and after le 0) or (before le 0 and after gt 0))
        let share = before / (before - after)
        let level_db = gain_db[index - 1] + share * (gain_db[index] - gain_db[index - 1])
        let crossings = crossings + 1
        let crossing_db = max(crossing_db, level_db)
      end
      let index = index + 1
    end
    if crossings gt 0
      let gm_db = -crossing_db
      print gm_db
    else
      echo "the phase never reaches -180 degrees within the sweep, so the loop has no gain margin figure"
    end
  else
    echo "the loop gain is not positive at low frequency, so the loop has no phase margin"
  end
end
.endc
