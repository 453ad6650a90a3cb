Measurement library, duty cycle of a wave that never reaches 90 % of the supply
va a 0 sin(0.8 0.6 2.5e9)
ra a 0 1k

.control
set num_threads=1

* 0.2 to 1.4 V crosses mid-supply but neither 10 % nor 90 % of 1.8 V
tran 1p 4n 0 1p
let duty_supply = 1.8
let duty_from = 0.5n
let duty_to = 4n
let duty_period = 400p
let duty_wave = v(a)
set measure = 7
.include benches/lib/measure.inc
echo "case_duty_pct = $&duty_pct"
.endc
.end
