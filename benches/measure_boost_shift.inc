* Shift of VOUT when BOOST_EN falls, from the vectors idle and full (VOUT at no load and at 10 mA),
* with tswitch (BOOST_EN falls) and tend from .csparam; each level is the mean over the 2 us before
.control
let t_on_from = tswitch - 2u
let t_off_from = tend - 2u
let run_end = time[length(time) - 1]

* Nothing is printed unless both copies regulate with the reducers enabled. An undefined
* condition would take the else branch, so a failed measure must leave regulating at 0.
let regulating = 0
meas tran idle_on avg idle from=$&t_on_from to=$&tswitch
meas tran full_on avg full from=$&t_on_from to=$&tswitch
let regulating = (abs(idle_on - 1.2) lt 0.012) and (abs(full_on - 1.2) lt 0.012)
if run_end lt tend - 1n
  echo "the run ends before tend, so the boost shift has no figures"
else
  if regulating = 0
    echo "VOUT is not within 12 mV of 1.2 V with the reducers enabled, so the boost shift has no figures"
  else
    meas tran idle_off avg idle from=$&t_off_from to=$&tend
    meas tran full_off avg full from=$&t_off_from to=$&tend
    let idle_shift_mv = 1000 * (idle_off - idle_on)
    let full_shift_mv = 1000 * (full_off - full_on)
    let shift_mv = max(abs(idle_shift_mv), abs(full_shift_mv))
    print idle_shift_mv full_shift_mv shift_mv
  end
end
.endc
