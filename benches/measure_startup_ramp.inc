* Start-up figures on a supply ramp that starts at t = 0, from the vectors out, ready and bit0..bit4
* (trim levels), with tstep, tend and level from .csparam
.control
let half = level / 2
let t_check = tstep - 10n
let t_idle_from = tstep - 2.5u
let t_idle_to = tstep - 0.5u
let t_full_from = tend - 2u

* From the start of the ramp to READY and the output staying within 1 percent, judged up to the load
* step. READY must start low and stay up from the no-load window to the end, and its last rise counts.
meas tran ready_start find ready at=0
meas tran ready_low min ready from=$&t_idle_from to=$&tend
meas tran v_check find out at=$&t_check
if ready_start gt half
  echo "READY is high at t = 0, so the logic did not start in reset and t_ready_us has no value"
else
  if ready_low lt half
    echo "READY is not up from the no-load window to the end, so t_ready_us has no value"
  else
    if abs(v_check - 1.2) ge 0.012
      echo "VOUT is outside 1 percent when the load step starts, so t_ready_us has no value"
    else
      meas tran t_ready when ready=$&half rise=last
      let stray = (abs(out - 1.2) gt 0.012) and (time lt tstep)
      meas tran t_last_stray when stray=0.5 fall=last
      let t_ready_us = max(t_ready, t_last_stray) * 1e6
      print t_ready_us
    end
  end
end
.endc
.include measure_settled.inc
