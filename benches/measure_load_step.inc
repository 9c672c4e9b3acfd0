* Load-step figures from the vector out, with trise, tfall and tend from .csparam
.control
let t_rise_ref = trise - 0.1u
let t_fall_ref = tfall - 0.1u

* A spike is read against the level before its edge, so a regulator stuck near VIN or ringing
* through the window could print a small one. Nothing is printed unless VOUT holds 1.2 V
* within 12 mV just before both edges.
meas tran v_idle find out at=$&t_rise_ref
meas tran v_full find out at=$&t_fall_ref
let regulating = (abs(v_idle - 1.2) lt 0.012) and (abs(v_full - 1.2) lt 0.012)
if regulating = 0
  echo "VOUT is not within 12 mV of 1.2 V before the load edges, so the load step has no figures"
else

* peaks against the level just before each edge
  meas tran v_low min out from=$&trise to=$&tfall
  meas tran v_high max out from=$&tfall to=$&tend
  let undershoot_mv = (v_idle - v_low) * 1000
  let overshoot_mv = (v_high - v_full) * 1000
  print undershoot_mv
  print overshoot_mv

* settling into 6 mV of the level held at the end of each window; a ring that lasts
* the whole window gives the window's length
  meas tran v_idle_end find out at=$&tend
  let out_rise = (abs(out - v_full) gt 6m) and (time gt trise) and (time lt t_fall_ref)
  let out_fall = (abs(out - v_idle_end) gt 6m) and (time gt tfall)
  meas tran t_out_rise when out_rise=0.5 fall=last
  meas tran t_out_fall when out_fall=0.5 fall=last
  let settle_us = max(t_out_rise - trise, t_out_fall - tfall) * 1e6
  print settle_us

* Extrema beyond 6 mV of each window's final level. A turn counts once VOUT has come back
* 1 mV from its running peak, so that solver noise on a flat top is not read as a ring.
  let samples = length(out)
  let turn = 1m
  let extrema_rise = 0
  let extrema_fall = 0
  let window = 0
  while window < 2
    if window = 0
      let from = trise
      let until = t_fall_ref
      let final = v_full
    else
      let from = tfall
      let until = tend
      let final = v_idle_end
    end
    let count = 0
    let direction = 0
    let start = -1
    let index = 0
    while index < samples
      if (time[index] ge from) and (time[index] le until)
        let level = out[index]
        if start lt 0
          let start = level
          let peak = level
        end
        if direction = 0
          if level gt start + turn
            let direction = 1
            let peak = level
          end
          if level lt start - turn
            let direction = -1
            let peak = level
          end
        else
          if direction = 1
            if level gt peak
              let peak = level
            end
            if level lt peak - turn
              if abs(peak - final) gt 6m
                let count = count + 1
              end
              let direction = -1
              let peak = level
            end
          else
            if level lt peak
              let peak = level
            end
            if level gt peak + turn
              if abs(peak - final) gt 6m
                let count = count + 1
              end
              let direction = 1
              let peak = level
            end
          end
        end
      end
      let index = index + 1
    end
    if window = 0
      let extrema_rise = count
    else
      let extrema_fall = count
    end
    let window = window + 1
  end
  let extrema = max(extrema_rise, extrema_fall)
  print extrema

* peak-to-peak ripple over the last 2 us at full load and at no load
  let t_full_from = t_fall_ref - 2u
  let t_idle_from = tend - 2u
  meas tran full_high max out from=$&t_full_from to=$&t_fall_ref
  meas tran full_low min out from=$&t_full_from to=$&t_fall_ref
  meas tran idle_high max out from=$&t_idle_from to=$&tend
  meas tran idle_low min out from=$&t_idle_from to=$&tend
  let ripple_mv = max(full_high - full_low, idle_high - idle_low) * 1000
  print ripple_mv
end
.endc
