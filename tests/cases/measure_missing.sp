Measurement library, missing input
vsig sig 0 sin(0 0.3 10e6)
rsig sig 0 1k

.control
set num_threads=1
set measure = 1
tran 2p 200n 100n 2p
linearize v(sig)

* dft_in is never set, so no amplitude may come out
let dft_time = time
let dft_freq = 10e6
.include benches/lib/measure.inc
echo "case_if_amp = $&dft_amp"
.endc
.end
