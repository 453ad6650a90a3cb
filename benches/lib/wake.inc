* Wake-up read from a transient, included inside a .control block
* Needs the linearized v(rf_p), v(rf_n), v(if_p), v(if_n), f_if, f_rf and wake_from (s). One-period windows
* every 20 ns give the gain, and the IF is awake from the end of the first window after which every
* window is within 0.5 dB of the last one -> wake_gain_db, wake_reference_us, wake_time_us (from wake_from)

unlet wake_gain_db wake_reference_us wake_time_us
set measure = 1
let wake_grid = time[1] - time[0]
let wake_span = floor(100n/wake_grid + 0.5)
let wake_stride = floor(20n/wake_grid + 0.5)
let wake_start = floor(wake_from/wake_grid + 0.5)
let wake_windows = floor((length(time) - 1 - wake_span - wake_start)/wake_stride) + 1
let wake_gains = vector(wake_windows)

* gain in each window
let wake_index = 0
while wake_index lt wake_windows
  let wake_first = wake_start + wake_index*wake_stride
  let dft_time = time[wake_first, wake_first + wake_span]
  let dft_in = (v(if_p) - v(if_n))[wake_first, wake_first + wake_span]
  let dft_freq = f_if
  .include benches/lib/measure.inc
  let wake_if = dft_amp
  let dft_in = (v(rf_p) - v(rf_n))[wake_first, wake_first + wake_span]
  let dft_freq = f_rf
  .include benches/lib/measure.inc
  let wake_gains[wake_index] = 20*log10(wake_if/dft_amp)
  let wake_index = wake_index + 1
end

* walk back from the last window while the gain stays in band
let wake_gain_db = wake_gains[wake_windows - 1]
let wake_index = wake_windows - 1
let wake_awake = wake_index
while wake_index ge 0
  if abs(wake_gains[wake_index] - wake_gain_db) gt 0.5
    break
  end
  let wake_awake = wake_index
  let wake_index = wake_index - 1
end
let wake_time_us = (wake_awake*wake_stride*wake_grid + 100n)*1e6
let wake_reference_us = ((wake_windows - 1)*wake_stride*wake_grid + wake_from)*1e6

* a wake-up that ends in the last windows has no settled reference
if wake_awake ge wake_windows - 5
  echo "wake: error, the gain is still moving in the last 100 ns of the run"
  quit 1
end
