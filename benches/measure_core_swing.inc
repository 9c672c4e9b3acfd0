* Lowest level of the amplifier's output, from a sweep of FB up to REF: out (OUT in V), fb (FB in V) and
* reference (REF in V), all set by the deck in the sweep's plot. gate_low is the lowest OUT of the sweep,
* printed only where the sweep starts at least 0.2 V below REF (FB far under REF, as after a large load step)
* and OUT rises from there to REF, so that the lowest level is the pull-down side's.
.control
let fb_first = fb[0]
let fb_last = fb[length(fb) - 1]
let out_first = out[0]
let out_last = out[length(out) - 1]
if (reference - fb_first) lt 0.2
  echo "the sweep starts at FB $&fb_first V, less than 0.2 V below REF: no lowest level"
else
  if out_last le out_first
    echo "OUT does not rise from FB $&fb_first V to $&fb_last V: the amplifier has the wrong sense, no lowest level"
  else
    let gate_low = vecmin(out)
    print gate_low
  end
end
.endc
