Measurement library, loop that never reaches 0 dB
vac in 0 dc 0 ac 1
r1 in loop 1k
c1 loop 0 159.1549p

.control
set num_threads=1
set measure = 2
ac dec 50 1e5 1e9

* the loop gain starts below unity, so there is no crossing and no margin
let pm_loop = 0.5*v(loop)
.include benches/lib/measure.inc
echo "case_pm = $&pm_deg"
.endc
.end
