* Line-step figures from the vectors idle_on, idle_off, full_on and full_off (VOUT at no load and at
* 10 mA, reducers enabled and disabled), with tup, tdown and tend from .csparam
.control
let t_up_ref = tup - 0.1u
let t_down_ref = tdown - 0.1u
let run_end = time[length(time) - 1]

* levels just before each supply edge; a failed measure leaves its level at 0
meas tran idle_on_up find idle_on at=$&t_up_ref
meas tran idle_off_up find idle_off at=$&t_up_ref
meas tran full_on_up find full_on at=$&t_up_ref
meas tran full_off_up find full_off at=$&t_up_ref
meas tran idle_on_down find idle_on at=$&t_down_ref
meas tran idle_off_down find idle_off at=$&t_down_ref
meas tran full_on_down find full_on at=$&t_down_ref
meas tran full_off_down find full_off at=$&t_down_ref
let before = vector(8)
let before[0] = idle_on_up
let before[1] = idle_off_up
let before[2] = full_on_up
let before[3] = full_off_up
let before[4] = idle_on_down
let before[5] = idle_off_down
let before[6] = full_on_down
let before[7] = full_off_down
let regulating = maximum(abs(before - 1.2)) lt 0.012
if run_end lt tend - 1n
  echo "the run ends before tend, so the line step has no figures"
else
  if regulating = 0
    echo "VOUT is not within 12 mV of 1.2 V before both supply edges in every case, so the line step has no figures"
  else

* extremes after each supply edge
    meas tran idle_on_up_high max idle_on from=$&tup to=$&tdown
    meas tran idle_on_up_low min idle_on from=$&tup to=$&tdown
    meas tran idle_on_down_high max idle_on from=$&tdown to=$&tend
    meas tran idle_on_down_low min idle_on from=$&tdown to=$&tend
    meas tran idle_off_up_high max idle_off from=$&tup to=$&tdown
    meas tran idle_off_up_low min idle_off from=$&tup to=$&tdown
    meas tran idle_off_down_high max idle_off from=$&tdown to=$&tend
    meas tran idle_off_down_low min idle_off from=$&tdown to=$&tend
    meas tran full_on_up_high max full_on from=$&tup to=$&tdown
    meas tran full_on_up_low min full_on from=$&tup to=$&tdown
    meas tran full_on_down_high max full_on from=$&tdown to=$&tend
    meas tran full_on_down_low min full_on from=$&tdown to=$&tend
    meas tran full_off_up_high max full_off from=$&tup to=$&tdown
    meas tran full_off_up_low min full_off from=$&tup to=$&tdown
    meas tran full_off_down_high max full_off from=$&tdown to=$&tend
    meas tran full_off_down_low min full_off from=$&tdown to=$&tend

* largest distance from the level before the edge, in each case
    let idle_on_mv = 1000 * max(max(idle_on_up_high - idle_on_up, idle_on_up - idle_on_up_low), max(idle_on_down_high - idle_on_down, idle_on_down - idle_on_down_low))
    let idle_off_mv = 1000 * max(max(idle_off_up_high - idle_off_up, idle_off_up - idle_off_up_low), max(idle_off_down_high - idle_off_down, idle_off_down - idle_off_down_low))
    let full_on_mv = 1000 * max(max(full_on_up_high - full_on_up, full_on_up - full_on_up_low), max(full_on_down_high - full_on_down, full_on_down - full_on_down_low))
    let full_off_mv = 1000 * max(max(full_off_up_high - full_off_up, full_off_up - full_off_up_low), max(full_off_down_high - full_off_down, full_off_down - full_off_down_low))
    print idle_on_mv idle_off_mv full_on_mv full_off_mv

* what enabling the reducers adds, worse of the two loads; negative where they help
    let added_mv = max(idle_on_mv - idle_off_mv, full_on_mv - full_off_mv)
    print added_mv
  end
end
.endc
