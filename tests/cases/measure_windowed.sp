Measurement library, two-period DFT beside a slow exponential
* 0.3 V at 10 MHz, 30 degrees, on top of 50 mV decaying with 100 ns
vsig sig 0 sin(0 0.3 10e6 0 0 30)
isig 0 slow exp(50m 0 0 100n)
rslow slow 0 1
esum both 0 vol='v(sig)+v(slow)'
rsum both 0 1k

.control
set num_threads=1

* read the same two periods both ways
tran 5p 200n 0 5p
linearize v(both)
let dft_time = time
let dft_in = v(both)
let dft_freq = 10e6
set measure = 6
.include benches/lib/measure.inc
echo "case_windowed_amp = $&dft_amp"
echo "case_windowed_phase = $&dft_phase"

* a single period starting at zero, for comparison
set measure = 1
let dft_time = time[0, 20000]
let dft_in = v(both)[0, 20000]
.include benches/lib/measure.inc
echo "case_plain_amp = $&dft_amp"
.endc
.end
