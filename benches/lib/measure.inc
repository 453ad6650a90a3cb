* Measurement library, included inside a .control block
* measure = 1: DFT of dft_in at dft_freq, sampled at the uniform times dft_time over whole periods -> dft_amp, dft_phase (deg)
* measure = 2: phase margin of the complex loop gain pm_loop in an AC plot -> pm_deg, pm_fu (Hz)

* clear old results, because a failed let or meas keeps them
unlet dft_amp dft_phase dft_re dft_im dft_cos dft_sin dft_points
unlet pm_deg pm_fu pm_ph pm_mag pm_phase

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
