*ng_script
* settling, slew, held error and error at fixed times of a flip-around s/h, two edges
* the first line lets a deck run this file with source as well as paste it into its .control block
* the deck must hold, after linearize, on an even time grid:
*   vod, vid      differential output and differential input source
*   vx, cm1       input cm, and stage-1 output cm less its reference
*   out_p, out_n, supply
*   m5a_id, m5a_margin, m6a_id, m6a_margin   drain current and vds - vdsat of the boosted output devices
*   hold_start, hold_end   two times each, the positive edge first
* the input source must still hold the sampled value at each hold start

let sh_dt = time[1] - time[0]
let sh_points = length(time)
let sh_first = floor((hold_start - time[0]) / sh_dt + 0.5)
let sh_last = floor((hold_end - time[0]) / sh_dt + 0.5)
let sh_settle = vector(2) * 0
let sh_slew = vector(2) * 0
let sh_slew_found = vector(2) * 0
let sh_sampled = vector(2) * 0
let sh_held = vector(2) * 0
let sh_reset = vector(2) * 0
let sh_cm1 = vector(2) * 0
let sh_vx = vector(2) * 0
let sh_ok = 1

if sh_last[1] >= sh_points
  echo "error: the second hold ends after the last point of the run"
  let sh_ok = 0
end
if sh_first[0] < 1
  echo "error: the first hold starts before the second point of the run"
  let sh_ok = 0
end

let edge = 0
while edge < 2
  if sh_ok = 0
    break
  end
  let first = sh_first[edge]
  let last = sh_last[edge]
  let start = vod[first]
  let sampled = vid[first]
  let held = vod[last]
  let sh_sampled[edge] = sampled
  let sh_held[edge] = held
  let sh_reset[edge] = start

  * settling: the last point outside the band around the held value
  let band = 0.0005 * abs(sampled)
  let k = last
  while k > first
    if abs(vod[k] - held) > band
      break
    end
    let k = k - 1
  end
  let sh_settle[edge] = time[k + 1] - time[first]

  * slew: 10 and 90 % of the way from the reset value to the sampled input
  let swing = sampled - start
  let sense = swing / abs(swing)
  let level = start + 0.1 * swing
  let k = first
  while k <= last
    if sense * (vod[k] - level) >= 0
      break
    end
    let k = k + 1
  end
  if k <= last
    if k > first
      let t10 = time[k - 1] + sh_dt * (level - vod[k - 1]) / (vod[k] - vod[k - 1])
    else
      let t10 = time[k]
    end
    let level = start + 0.9 * swing
    while k <= last
      if sense * (vod[k] - level) >= 0
        break
      end
      let k = k + 1
    end
    if k <= last
      let t90 = time[k - 1] + sh_dt * (level - vod[k - 1]) / (vod[k] - vod[k - 1])
      let sh_slew[edge] = 0.8 * abs(swing) / (t90 - t10) * 1e-6
      let sh_slew_found[edge] = 1
    end
  end

  * stage-1 cm, input cm and the output devices over this hold
  let window = (time ge time[first]) * (time le time[last])
  let sh_cm1[edge] = vecmax(abs(cm1) * window) * 1e3
  let sh_vx[edge] = vx[last]
  if edge = 0
    let m5a_peak_ua = vecmax(m5a_id * window) * 1e6
    let m5a_margin_mv = vecmin(m5a_margin * window + (1 - window) * 1e3) * 1e3
    let m5a_rest_ua = m5a_id[first] * 1e6
    let m13_vds_pos_v = out_n[last]
    let m14_vds_pos_v = out_p[last]
    let m15_vds_pos_v = supply[last] - out_n[last]
    let m16_vds_pos_v = supply[last] - out_p[last]
  else
    let m6a_peak_ua = vecmax(m6a_id * window) * 1e6
    let m6a_margin_mv = vecmin(m6a_margin * window + (1 - window) * 1e3) * 1e3
    let m6a_rest_ua = m6a_id[first] * 1e6
    let m13_vds_neg_v = out_n[last]
    let m14_vds_neg_v = out_p[last]
    let m15_vds_neg_v = supply[last] - out_n[last]
    let m16_vds_neg_v = supply[last] - out_p[last]
  end
  let edge = edge + 1
end

if sh_ok = 1
  if sh_sampled[0] <= 0
    echo "error: the first hold did not sample a positive input"
    let sh_ok = 0
  end
  if sh_sampled[1] >= 0
    echo "error: the second hold did not sample a negative input"
    let sh_ok = 0
  end
end

if sh_ok = 1
  let settle_ns = vecmax(sh_settle) * 1e9
  echo "settle_ns = $&settle_ns"
  let settle_pos_ns = sh_settle[0] * 1e9
  let settle_neg_ns = sh_settle[1] * 1e9
  echo "settle_pos_ns = $&settle_pos_ns"
  echo "settle_neg_ns = $&settle_neg_ns"

  * each edge prints its own slew_vus; an edge that never reaches 90 % prints failed, so the figure has no value
  let edge = 0
  while edge < 2
    if sh_slew_found[edge] = 1
      let slew_vus = sh_slew[edge]
      echo "slew_vus = $&slew_vus"
    else
      echo "slew_vus = failed"
    end
    let edge = edge + 1
  end

  * gain error from the two edges, which drops the offset
  let gain = (sh_held[0] - sh_held[1]) / (sh_sampled[0] - sh_sampled[1])
  let held_error_pct = abs(1 - gain) * 100
  echo "held_error_pct = $&held_error_pct"
  let vhold_pos_v = sh_held[0]
  let vhold_neg_v = sh_held[1]
  let reset_pos_mv = sh_reset[0] * 1e3
  let reset_neg_mv = sh_reset[1] * 1e3
  let cm1_excursion_pos_mv = sh_cm1[0]
  let cm1_excursion_neg_mv = sh_cm1[1]
  let vx_pos_v = sh_vx[0]
  let vx_neg_v = sh_vx[1]
  echo "vhold_pos_v = $&vhold_pos_v"
  echo "vhold_neg_v = $&vhold_neg_v"
  echo "reset_pos_mv = $&reset_pos_mv"
  echo "reset_neg_mv = $&reset_neg_mv"
  echo "vx_pos_v = $&vx_pos_v"
  echo "vx_neg_v = $&vx_neg_v"
  echo "cm1_excursion_pos_mv = $&cm1_excursion_pos_mv"
  echo "cm1_excursion_neg_mv = $&cm1_excursion_neg_mv"
  echo "m5a_rest_ua = $&m5a_rest_ua"
  echo "m5a_peak_ua = $&m5a_peak_ua"
  echo "m5a_margin_mv = $&m5a_margin_mv"
  echo "m6a_rest_ua = $&m6a_rest_ua"
  echo "m6a_peak_ua = $&m6a_peak_ua"
  echo "m6a_margin_mv = $&m6a_margin_mv"
  echo "m13_vds_pos_v = $&m13_vds_pos_v"
  echo "m14_vds_pos_v = $&m14_vds_pos_v"
  echo "m15_vds_pos_v = $&m15_vds_pos_v"
  echo "m16_vds_pos_v = $&m16_vds_pos_v"
  echo "m13_vds_neg_v = $&m13_vds_neg_v"
  echo "m14_vds_neg_v = $&m14_vds_neg_v"
  echo "m15_vds_neg_v = $&m15_vds_neg_v"
  echo "m16_vds_neg_v = $&m16_vds_neg_v"

  * two-edge error at fixed times into the holds, signed, so an overshoot reads negative
  * as in held_error_pct, the offset and the charge injection common to both edges cancel in the difference
  foreach delay_ns 5 10 15 20 30
    let delay = $delay_ns * 1e-9
    let sh_at = vector(2) * 0
    let inside = 1
    let edge = 0
    while edge < 2
      let at = hold_start[edge] + delay
      if at > hold_end[edge] + 1e-3 * sh_dt
        let inside = 0
      else
        let k = floor((at - time[0]) / sh_dt)
        if k > sh_points - 2
          let k = sh_points - 2
        end
        let sh_at[edge] = vod[k] + (vod[k + 1] - vod[k]) * (at - time[k]) / sh_dt
      end
      let edge = edge + 1
    end
    if inside = 1
      let error_pct = (1 - (sh_at[0] - sh_at[1]) / (sh_sampled[0] - sh_sampled[1])) * 100
      echo "error_{$delay_ns}ns_pct = $&error_pct"
    else
      echo "error: error_{$delay_ns}ns_pct is not printed, $delay_ns ns after a hold start lies past its end"
    end
  end
end
