Measurement library, known answers
* 0.3 V at 10 MHz, 30 degrees, beside 0.5 V at 2.44 GHz
vsig sig 0 sin(0 0.3 10e6 0 0 30)
vrf rf 0 sin(0 0.5 2.44e9)
esum both 0 vol='v(sig)+v(rf)'
rsum both 0 1k

* two-pole loop: 40 dB, poles at 1 MHz and 100 MHz, so 52.56 degrees at 78.6 MHz
vac in 0 dc 0 ac 1
egain a 0 in 0 100
r1 a b 1k
c1 b 0 159.1549p
ebuf c 0 b 0 1
r2 c loop 1k
c2 loop 0 1.591549p

.control
set num_threads=1
set measure = 1

* check the DFT
tran 2p 200n 100n 2p
linearize v(both) v(sig)
let dft_time = time
let dft_in = v(both)
let dft_freq = 10e6
.include benches/lib/measure.inc
echo "case_if_amp = $&dft_amp"
echo "case_if_phase = $&dft_phase"
let dft_freq = 2.44e9
.include benches/lib/measure.inc
echo "case_rf_amp = $&dft_amp"
let dft_in = -v(both)
let dft_freq = 10e6
.include benches/lib/measure.inc
echo "case_if_phase_negated = $&dft_phase"

* check the phase margin, and that a swapped sign moves it
set measure = 2
ac dec 200 1e5 1e10
let pm_loop = v(loop)
.include benches/lib/measure.inc
echo "case_pm = $&pm_deg"
echo "case_fu_mhz = $&pm_fu"
let pm_loop = -v(loop)
.include benches/lib/measure.inc
echo "case_pm_negated = $&pm_deg"
.endc
.end
