* Measurement library, included inside a .control block
* measure = 1: DFT of dft_in at dft_freq, sampled at the uniform times dft_time over whole periods -> dft_amp, dft_phase (deg)
* measure = 2: phase margin of the complex loop gain pm_loop in an AC plot -> pm_deg, pm_fu (Hz)
* measure = 3: margin of pm_loop at its worst 0 dB crossing, 180 when it stays below unity -> pm_deg, pm_fu (Hz, 0 without a crossing), pm_dc_db
* measure = 4: least and greatest value over the real vectors named in the list extreme_names -> extreme_min, extreme_max
* measure = 5: last time after settle_from at which settle_wave is outside 5 % of its final value, or outside settle_floor
*              when that is wider -> settle_final, settle_time (s)
* measure = 6: as 1, over exactly two periods of dft_freq, as three one-period DFTs half a period apart weighted
*              1, 2, 1 -> dft_amp, dft_phase (deg)
* measure = 7: duty cycle at half of duty_supply and mean 10 to 90 % rise and fall of the rail-to-rail wave duty_wave
*              of period duty_period, over the whole periods between duty_from and duty_to -> duty_pct, duty_rise,
*              duty_fall (s), duty_periods

* clear old results, because a failed let or meas keeps them
unlet dft_amp dft_phase dft_re dft_im dft_cos dft_sin dft_points
unlet dft_half dft_first dft_last dft_weight dft_span dft_part_re dft_part_im
unlet pm_deg pm_fu pm_ph pm_mag pm_phase pm_points pm_sweep pm_imag pm_dc_db pm_lo pm_hi pm_cross pm_step
unlet pm_at pm_wrapped pm_candidate pm_any pm_logf pm_crossing_hz
unlet extreme_min extreme_max extreme_next extreme_listed extreme_read extreme_imag
unlet settle_points settle_final settle_band settle_out settle_time
unlet duty_pct duty_rise duty_fall duty_periods duty_high_sum duty_period_sum duty_rise_sum duty_fall_sum
unlet duty_start duty_up duty_down duty_next duty_up10 duty_up90 duty_down90 duty_down10 duty_bad
unlet duty_mid duty_low duty_high

* correlate at one frequency over whole periods; the last point repeats the first phase, so it is dropped
if $measure = 1
  let dft_points = length(dft_time)
  let dft_cos = dft_in*cos(2*pi*dft_freq*dft_time)
  let dft_sin = dft_in*sin(2*pi*dft_freq*dft_time)
  let dft_re = 2*(mean(dft_cos)*dft_points - dft_cos[dft_points-1])/(dft_points-1)
  let dft_im = 2*(mean(dft_sin)*dft_points - dft_sin[dft_points-1])/(dft_points-1)
  let dft_amp = sqrt(dft_re^2 + dft_im^2)
  let dft_phase = 180/pi*cph(dft_re - j(dft_im))
end

* read the phase where the loop gain falls through 0 dB
if $measure = 2
  let pm_mag = db(pm_loop)
  let pm_phase = 180/pi*cph(pm_loop)
  meas ac pm_fu when pm_mag=0 fall=1
  meas ac pm_ph find pm_phase at=pm_fu
  let pm_deg = 180 + pm_ph
end

* interpolate every 0 dB crossing and keep the worst margin
* The margin is folded into (-180, 180], so a loop whose gain is negative at DC (positive feedback) is read
* against the same -1 point. A loop that never reaches unity gets 180. One that stays above it is undecided.
if $measure = 3
  let pm_points = length(pm_loop)
  let pm_sweep = length(frequency)
  let pm_imag = vecmax(abs(pm_loop) - abs(real(pm_loop)))
  let pm_mag = db(pm_loop)
  let pm_phase = 180/pi*cph(pm_loop)
  let pm_dc_db = pm_mag[0]
  let pm_lo = pm_mag[0,pm_points-2]
  let pm_hi = pm_mag[1,pm_points-1]
  let pm_cross = (pm_lo ge 0) ne (pm_hi ge 0)
  let pm_step = pm_cross*pm_lo/(pm_lo - pm_hi + 1 - pm_cross)
  let pm_at = pm_phase[0,pm_points-2] + pm_step*(pm_phase[1,pm_points-1] - pm_phase[0,pm_points-2]) + 180
  let pm_wrapped = pm_at - 360*ceil((pm_at - 180)/360)
  let pm_candidate = pm_cross*pm_wrapped + (1 - pm_cross)*180
  let pm_deg = vecmin(pm_candidate) + 0*pm_sweep
  let pm_any = vecmax(pm_cross)
  let pm_logf = log10(real(frequency))
  let pm_crossing_hz = 10^(pm_logf[0,pm_points-2] + pm_step*(pm_logf[1,pm_points-1] - pm_logf[0,pm_points-2]))
  let pm_fu = vecmax(pm_cross*(pm_candidate eq pm_deg)*pm_crossing_hz)

  * check the input before any figure is used
  if pm_sweep ne pm_points
    echo "measure: error, pm_loop does not belong to the AC sweep"
    unlet pm_deg pm_fu
  end
  if pm_imag eq 0
    echo "measure: error, pm_loop is not a complex loop gain"
    unlet pm_deg pm_fu
  end
  if pm_any eq 0
    if pm_dc_db ge 0
      echo "measure: error, $loop_name loop gain stays above unity over the whole sweep"
      unlet pm_deg pm_fu
    else
      echo "measure: $loop_name loop gain stays below unity, margin 180"
    end
  end
end

* fold every named vector into the least and greatest value
* A name that does not resolve leaves extreme_read short of extreme_listed, which voids both results. Complex
* vectors are found by their magnitude, because ngspice's imag() returns the values of a real vector unchanged.
if $measure = 4
  let extreme_listed = 0
  let extreme_read = 0
  let extreme_imag = 0
  let extreme_min = 1e30
  let extreme_max = -1e30
  foreach extreme_name $extreme_names
    unlet extreme_next
    let extreme_listed = extreme_listed + 1
    let extreme_next = $extreme_name
    let extreme_read = extreme_read + 1 + 0*length(extreme_next)
    let extreme_imag = extreme_imag + vecmax(abs(extreme_next) - abs(real(extreme_next)))
    let extreme_min = vecmin(real(extreme_next)*(real(extreme_next) lt extreme_min) + extreme_min*(real(extreme_next) ge extreme_min))
    let extreme_max = vecmax(real(extreme_next)*(real(extreme_next) gt extreme_max) + extreme_max*(real(extreme_next) le extreme_max))
  end

  * check the input before any figure is used
  if extreme_read ne extreme_listed
    echo "measure: error, not every vector in extreme_names exists"
    unlet extreme_min extreme_max
  end
  if extreme_listed eq 0
    echo "measure: error, extreme_names is empty"
    unlet extreme_min extreme_max
  end
  if extreme_imag ne 0
    echo "measure: error, a vector in extreme_names is complex"
    unlet extreme_min extreme_max
  end
end

* find the last sample outside the band around the final value
if $measure = 5
  let settle_points = length(settle_wave)
  let settle_final = settle_wave[settle_points-1] + 0*length(time)
  let settle_band = 0.05*abs(settle_final)
  let settle_band = settle_floor*(settle_floor gt settle_band) + settle_band*(settle_floor le settle_band)
  let settle_out = time*(abs(settle_wave - settle_final) gt settle_band)
  let settle_time = vecmax(settle_out) - settle_from
  * clip at 0 through abs(), so a settled output reads 0 and not -0
  let settle_time = abs(settle_time)*(settle_time gt 0)

  * check the input before any figure is used
  if length(time) ne settle_points
    echo "measure: error, settle_wave does not belong to the transient"
    unlet settle_final settle_time
  end
end

* weight three one-period DFTs 1, 2, 1
* A slow exponential, such as a coupling capacitor recovering after a tone starts, leaks into a one-period
* DFT with a sign that flips every half period, so this weighting cancels most of it.
if $measure = 6
  let dft_points = length(dft_time)
  let dft_half = floor((dft_points - 1)/4 + 0.5)
  let dft_span = 2*dft_half
  let dft_re = 0
  let dft_im = 0
  foreach dft_offset 0 1 2
    let dft_first = $dft_offset*dft_half
    let dft_last = dft_first + dft_span
    let dft_weight = 0.25 + 0.25*($dft_offset eq 1)
    let dft_cos = dft_in[dft_first, dft_last]*cos(2*pi*dft_freq*dft_time[dft_first, dft_last])
    let dft_sin = dft_in[dft_first, dft_last]*sin(2*pi*dft_freq*dft_time[dft_first, dft_last])
    let dft_part_re = 2*(mean(dft_cos)*(dft_span + 1) - dft_cos[dft_span])/dft_span
    let dft_part_im = 2*(mean(dft_sin)*(dft_span + 1) - dft_sin[dft_span])/dft_span
    let dft_re = dft_re + dft_weight*dft_part_re
    let dft_im = dft_im + dft_weight*dft_part_im
  end
  let dft_amp = sqrt(dft_re^2 + dft_im^2)
  let dft_phase = 180/pi*cph(dft_re - j(dft_im))

  * check the input before any figure is used
  if 4*dft_half ne dft_points - 1
    echo "measure: error, the two-period DFT needs a multiple of four intervals"
    unlet dft_amp dft_phase
  end
  if abs(dft_freq*(dft_time[dft_points-1] - dft_time[0]) - 2) gt 5e-4
    echo "measure: error, dft_time does not span two periods of dft_freq"
    unlet dft_amp dft_phase
  end
end


* walk the wave period by period from its first falling mid-supply crossing
* Each crossing is searched between its neighbours, and a search that finds nothing leaves its -1, so a wave
* that misses 10 % or 90 % of the supply in any period gives no figure.
if $measure = 7
  let duty_high_sum = 0
  let duty_period_sum = 0
  let duty_rise_sum = 0
  let duty_fall_sum = 0
  let duty_periods = 0
  let duty_bad = 0
  let duty_mid = duty_supply/2
  let duty_low = duty_supply*0.1
  let duty_high = duty_supply*0.9
  let duty_start = -1
  meas tran duty_start when duty_wave=$&duty_mid fall=1 from=$&duty_from
  if duty_start lt 0
    let duty_bad = 1
  end
  while duty_bad eq 0
    if duty_start + 2*duty_period gt duty_to
      break
    end
    let duty_up = -1
    let duty_down = -1
    let duty_next = -1
    meas tran duty_up when duty_wave=$&duty_mid rise=1 from=$&duty_start
    meas tran duty_down when duty_wave=$&duty_mid fall=1 from=$&duty_up
    meas tran duty_next when duty_wave=$&duty_mid rise=1 from=$&duty_down
    if (duty_up lt 0) | (duty_down lt 0) | (duty_next lt 0)
      let duty_bad = 1
      break
    end
    if duty_next gt duty_to
      break
    end

    * edges of this period, each between the mid-supply crossings around it
    let duty_up10 = -1
    let duty_up90 = -1
    let duty_down90 = -1
    let duty_down10 = -1
    meas tran duty_up10 when duty_wave=$&duty_low rise=last from=$&duty_start to=$&duty_up
    meas tran duty_up90 when duty_wave=$&duty_high rise=1 from=$&duty_up to=$&duty_down
    meas tran duty_down90 when duty_wave=$&duty_high fall=last from=$&duty_up to=$&duty_down
    meas tran duty_down10 when duty_wave=$&duty_low fall=1 from=$&duty_down to=$&duty_next
    if (duty_up10 lt 0) | (duty_up90 lt 0) | (duty_down90 lt 0) | (duty_down10 lt 0)
      let duty_bad = 1
      break
    end
    let duty_high_sum = duty_high_sum + duty_down - duty_up
    let duty_period_sum = duty_period_sum + duty_next - duty_up
    let duty_rise_sum = duty_rise_sum + duty_up90 - duty_up10
    let duty_fall_sum = duty_fall_sum + duty_down10 - duty_down90
    let duty_periods = duty_periods + 1
    let duty_start = duty_down
  end

  * check the wave before any figure is used
  if duty_bad ne 0
    echo "measure: error, duty_wave does not cross 10, 50 and 90 % of the supply in every period"
  else
    if duty_periods lt 2
      echo "measure: error, fewer than two whole periods of duty_wave lie in the window"
    else
      let duty_pct = 100*duty_high_sum/duty_period_sum
      let duty_rise = duty_rise_sum/duty_periods
      let duty_fall = duty_fall_sum/duty_periods
    end
  end
end
