Noise combination, known answers and bad inputs
vsig sig 0 dc 0
rsig sig 0 1k

.control
set num_threads=1
op

* Two phases with unequal sidebands. The pre-quad noise is 2 and 1 (image) and 1 and 3 (signal) times
* the source noise at the RF node, and the post-quad noise is 0.25 and 0.75 of the DSB source noise
* at the IF through gate to IF gains of 4.5 and 4. By hand: F = 1 + 1.64422 + 0.5, so 4.9751 dB.
foreach case known missing garbled negative complex
  compose noise_gate_image values 0.8 0.7
  compose noise_gate_signal values 0.9 0.6
  compose noise_out_image values 0.1 0.2
  compose noise_out_signal values 0.3 0.4
  compose noise_pre_image values 3.20310568e-20 6.40621136e-20
  compose noise_pre_signal values 1.44139756e-19 7.68745363e-19
  compose noise_post values 1.17563988e-17 1.6335839e-17
  compose noise_ifpath values 0.9 0.8
  let noise_switch_gate = 0.01
  let noise_switch_port = 0.005
  let noise_switch_n0 = 0.05

  * spoil one input in each bad case
  strcmp order $case missing
  if $order eq 0
    unlet noise_ifpath
  end
  strcmp order $case garbled
  if $order eq 0
    compose noise_gate_image values 0.8 0.7 0.6
  end
  strcmp order $case negative
  if $order eq 0
    compose noise_post values 1.17563988e-17 (-1.6335839e-17)
  end
  strcmp order $case complex
  if $order eq 0
    let noise_gate_signal = noise_gate_signal*(1 + j(0.1))
  end

  .include benches/lib/noise.inc
  echo "case_{$case}_nf_db = $&noise_nf_db"
  strcmp order $case known
  if $order eq 0
    echo "case_pre_nv = $&noise_pre_nv"
    echo "case_post_nv = $&noise_post_nv"
    echo "case_source_nv = $&noise_source_nv"
    echo "case_pre_pct = $&noise_pre_pct"
    echo "case_match_db = $&noise_match_db"
    echo "case_conversion_db = $&noise_conversion_db"
  end
end
.endc
.end
