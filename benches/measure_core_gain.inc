* Core gain figures from the FB sweep: out (OUT in V), load_ma (pass device current in mA, positive
* out of its drain) and reference (REF in V), all set by the deck in the sweep's plot
.control
let load_low = vecmin(load_ma)
let load_high = vecmax(load_ma)
if (load_low gt 1) or (load_high lt 1)
  echo "the pass current stays between $&load_low and $&load_high mA, so OUT never reaches the 1 mA gate voltage"
else
  let out_slope = deriv(out)
  meas dc fb_cross when load_ma=1 cross=1
  meas dc slope find out_slope at=$&fb_cross

  * OUT must rise with FB, or the loop through the pass device would be positive
  if slope le 0
    echo "OUT falls as FB rises (slope $&slope), so the amplifier has the wrong sense and no gain figure"
  else
    let gain_db = 20*log10(slope)
    let offset_mv = 1000*(fb_cross - reference)
    print gain_db offset_mv
  end
end
.endc
