* Start-up figures from the vectors out, ready, enable, bit0..bit4 (trim levels) and
* drawn (VIN current into the regulator), with tstep, tend, level and edge (which EN edge) from .csparam
.control
let half = level / 2
let t_check = tstep - 10n
let t_idle_from = tstep - 2.5u
let t_idle_to = tstep - 0.5u
let t_full_from = tend - 2u
let t_iq_from = tstep - 5.2u
let t_iq_to = tstep - 0.2u

* enable to READY, and to the output staying within 1 percent, judged up to the load step
meas tran t_enable when enable=$&half rise=$&edge
meas tran t_ready when ready=$&half rise=$&edge
meas tran v_check find out at=$&t_check
let stray = (abs(out - 1.2) gt 0.012) and (time lt tstep)
meas tran t_last_stray when stray=0.5 fall=last
if abs(v_check - 1.2) lt 0.012
  let t_ready_us = (max(t_ready, t_last_stray) - t_enable) * 1e6
  print t_ready_us
else
  echo "VOUT is outside 1 percent when the load step starts, so t_ready_us has no value"
end
.endc
.include measure_settled.inc

.control
* quiescent current over 5 us at no load after READY
meas tran iq avg drawn from=$&t_iq_from to=$&t_iq_to
let iq_ua = iq * 1e6
print iq_ua
.endc
