Measurement library, extremes over a missing vector
r1 a 0 1k
v1 a 0 dc 1

.control
set num_threads=1
set measure = 4
op

* third is never set, so neither extreme may come out
let first = 47.5
let second = 63.25
set extreme_names = ( first third second )
.include benches/lib/measure.inc
echo "case_min = $&extreme_min"
echo "case_max = $&extreme_max"
.endc
.end
