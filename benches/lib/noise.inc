* DSB noise figure from frozen-quad parts, included inside a .control block
* Sidebands are the image (f_LO - f_IF) and the signal (f_LO + f_IF), and EMF is the differential source
* voltage behind the 100 ohm port. These inputs hold one value per frozen phase:
*   noise_pre_image, noise_pre_signal    pre-quad device noise at the RF output node (V^2/Hz)
*   noise_out_image, noise_out_signal    EMF to the RF output node (V/V)
*   noise_gate_image, noise_gate_signal  EMF to the differential gate (V/V)
*   noise_post                           post-quad device noise at the IF output at 10 MHz (V^2/Hz)
*   noise_ifpath                         ladder output n0 to the IF output at 10 MHz (V/V)
* These hold one value for the converted signal: gate and port amplitude at f_RF, n0 amplitude at f_IF
*   noise_switch_gate, noise_switch_port, noise_switch_n0 (V)
* -> noise_match_db, noise_conversion_db, noise_source_nv, noise_pre_nv, noise_post_nv, noise_pre_pct, noise_nf_db

* clear old results, because a failed let keeps them
unlet noise_match_db noise_conversion_db noise_source_nv noise_pre_nv noise_post_nv noise_pre_pct noise_nf_db
unlet noise_next noise_listed noise_read noise_imag noise_short noise_low noise_phases

* read every input and note any that is missing, complex, of another length or not positive
set noise_phase_inputs = ( noise_pre_image noise_pre_signal noise_out_image noise_out_signal )
set noise_phase_inputs = ( $noise_phase_inputs noise_gate_image noise_gate_signal noise_post noise_ifpath )
set noise_switch_inputs = ( noise_switch_gate noise_switch_port noise_switch_n0 )
let noise_phases = length(noise_post)
let noise_listed = 0
let noise_read = 0
let noise_imag = 0
let noise_short = 0
let noise_low = 0
foreach noise_name $noise_phase_inputs $noise_switch_inputs
  unlet noise_next
  let noise_listed = noise_listed + 1
  let noise_next = $noise_name
  let noise_read = noise_read + 1 + 0*length(noise_next)
  let noise_imag = noise_imag + vecmax(abs(noise_next) - abs(real(noise_next)))
  let noise_low = noise_low + (vecmin(real(noise_next)) le 0)
end
foreach noise_name $noise_phase_inputs
  let noise_short = noise_short + (length($noise_name) ne noise_phases)
end
foreach noise_name $noise_switch_inputs
  let noise_short = noise_short + (length($noise_name) ne 1)
end

* combine the parts when every input is sound
if (noise_read eq noise_listed) & (noise_imag eq 0) & (noise_short eq 0) & (noise_low eq 0)
  let noise_source = 4*1.380649e-23*290*100

  * weigh each sideband by its source noise at the gate, since both convert alike
  let noise_ratio_image = noise_pre_image/(noise_source*noise_out_image^2)
  let noise_ratio_signal = noise_pre_signal/(noise_source*noise_out_signal^2)
  let noise_weight_image = noise_gate_image^2
  let noise_weight_signal = noise_gate_signal^2
  let noise_pre_factor = (noise_ratio_image*noise_weight_image + noise_ratio_signal*noise_weight_signal)/(noise_weight_image + noise_weight_signal)

  * refer the post-quad noise to the EMF through the gate to IF conversion and both sidebands of source noise
  let noise_conversion = noise_ifpath*noise_switch_n0/noise_switch_gate
  let noise_post_factor = noise_post/(noise_conversion^2*noise_source*(noise_weight_image + noise_weight_signal))

  * average the phases and state each part at the gate in the signal sideband
  let noise_pre_mean = mean(noise_pre_factor)
  let noise_post_mean = mean(noise_post_factor)
  let noise_gate_power = mean(noise_source*noise_gate_signal^2)
  let noise_source_nv = 1e9*sqrt(noise_gate_power)
  let noise_pre_nv = 1e9*sqrt(noise_pre_mean*noise_gate_power)
  let noise_post_nv = 1e9*sqrt(noise_post_mean*noise_gate_power)
  let noise_pre_pct = 100*noise_pre_mean/(noise_pre_mean + noise_post_mean)
  let noise_nf_db = 10*log10(1 + noise_pre_mean + noise_post_mean)
  let noise_match_db = 20*log10(mean(noise_gate_signal))
  let noise_conversion_db = 20*log10(mean(noise_ifpath)*noise_switch_n0/noise_switch_port)
end

* report the input that stopped the combination
if noise_read ne noise_listed
  echo "noise: error, not every input exists"
end
if noise_imag ne 0
  echo "noise: error, an input is complex"
end
if noise_short ne 0
  echo "noise: error, an input has the wrong number of values"
end
if noise_low ne 0
  echo "noise: error, an input is zero or negative"
end
