Measurement library, settling of an AC vector
vac in 0 dc 0 ac 1
r1 in pole 1k
c1 pole 0 159.1549p

.control
set num_threads=1
set measure = 5
ac dec 10 1e3 1e9

* an AC plot has no time, so no settling time may come out
let settle_from = 1u
let settle_floor = 0
let settle_wave = mag(v(pole))
.include benches/lib/measure.inc
echo "case_settle = $&settle_time"
.endc
.end
