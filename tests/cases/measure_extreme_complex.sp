Measurement library, extremes over a complex vector
vac in 0 dc 0 ac 1
r1 in pole 1k
c1 pole 0 159.1549p

.control
set num_threads=1
set measure = 4
ac dec 10 1e3 1e9

* a complex loop gain in place of a margin, so neither extreme may come out
let first = 47.5
let loop = v(pole)
set extreme_names = ( first loop )
.include benches/lib/measure.inc
echo "case_min = $&extreme_min"
echo "case_max = $&extreme_max"
.endc
.end
