Measurement library, loop gain never set
vac in 0 dc 0 ac 1
r1 in pole 1k
c1 pole 0 159.1549p

.control
set num_threads=1
set measure = 3
set loop_name = "missing"
ac dec 50 1e3 1e9

* pm_loop is never set, so no margin may come out
.include benches/lib/measure.inc
echo "case_pm = $&pm_deg"
echo "case_fu = $&pm_fu"
.endc
.end
