Measurement library, loop margins, extremes and settling
* two-pole loop: 40 dB, poles at 1 MHz and 100 MHz, so 52.56 degrees at 78.6 MHz
vac in 0 dc 0 ac 1
egain a 0 in 0 100
r1 a b 1k
c1 b 0 159.1549p
ebuf c 0 b 0 1
r2 c loop 1k
c2 loop 0 1.591549p

* one pole at 1 MHz, for gains set in the control block
r3 in pole 1k
c3 pole 0 159.1549p

* 1 us time constant after a step at 1 us, up to 1 V and down to 0 V
vup up_src 0 pwl(0 0 1u 0 1.001u 1)
rup up_src up 1k
cup up 0 1n
vdown down_src 0 pwl(0 1 1u 1 1.001u 0)
rdown down_src down 1k
cdown down 0 1n

.control
set num_threads=1
set measure = 3
ac dec 200 1e3 1e10

* check the worst-crossing margin against the two-pole answer
set loop_name = "two-pole"
let pm_loop = v(loop)
.include benches/lib/measure.inc
echo "case_loop_pm = $&pm_deg"
echo "case_loop_fu_mhz = $&pm_fu"

* check that a loop below unity reads 180, with either sign
set loop_name = "half-gain"
let pm_loop = 0.5*v(pole)
.include benches/lib/measure.inc
echo "case_below_pm = $&pm_deg"
echo "case_below_fu = $&pm_fu"
echo "case_below_dc_db = $&pm_dc_db"
set loop_name = "inverted half-gain"
let pm_loop = -0.5*v(pole)
.include benches/lib/measure.inc
echo "case_below_negated_pm = $&pm_deg"

* check a positive-feedback loop above unity: T = -2/(1 + jf/1MHz) crosses at 1.732 MHz, 60 degrees past -1
set loop_name = "latching"
let pm_loop = -2*v(pole)
.include benches/lib/measure.inc
echo "case_latch_pm = $&pm_deg"
echo "case_latch_fu_mhz = $&pm_fu"

* check the extremes in both orders
set measure = 4
let first = 47.5
let second = 63.25
let spread = vector(3)*20 + 30
set extreme_names = ( first second )
.include benches/lib/measure.inc
echo "case_min_forward = $&extreme_min"
echo "case_max_forward = $&extreme_max"
set extreme_names = ( second first )
.include benches/lib/measure.inc
echo "case_min_reverse = $&extreme_min"
echo "case_max_reverse = $&extreme_max"
set extreme_names = ( second spread first )
.include benches/lib/measure.inc
echo "case_min_spread = $&extreme_min"
echo "case_max_spread = $&extreme_max"

* check settling: ln(20) time constants to 5 %, and ln(100) to a 10 mV floor at 0 V
set measure = 5
tran 1n 10u 0 5n
let settle_from = 1u
let settle_floor = 0
let settle_wave = v(up)
.include benches/lib/measure.inc
let settle_up = settle_time*1e6
echo "case_settle_up_us = $&settle_up"
let settle_floor = 0.01
let settle_wave = v(down)
.include benches/lib/measure.inc
let settle_down = settle_time*1e6
echo "case_settle_down_us = $&settle_down"
.endc
.end
