Measurement library, two-period DFT over the wrong span
vsig sig 0 sin(0 0.3 10e6)
rsig sig 0 1k

.control
set num_threads=1

* one and a half periods cannot be read as two
tran 5p 150n 0 5p
linearize v(sig)
let dft_time = time
let dft_in = v(sig)
let dft_freq = 10e6
set measure = 6
.include benches/lib/measure.inc
echo "case_windowed_amp = $&dft_amp"
.endc
.end
