Measurement library, loop gain above unity over the whole sweep
vac in 0 dc 0 ac 1
r1 in pole 1k
c1 pole 0 159.1549p

.control
set num_threads=1
set measure = 3
set loop_name = "high-gain"
ac dec 50 1e3 1e4

* the sweep ends before the crossing, so the margin is undecided
let pm_loop = 100*v(pole)
.include benches/lib/measure.inc
echo "case_pm = $&pm_deg"
echo "case_fu = $&pm_fu"
.endc
.end
