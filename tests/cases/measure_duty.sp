Measurement library, duty cycle and edges of known waves
* wave a: 45 % duty, 40 ps rise and 20 ps fall (10 to 90 %); wave b: 55 %, 20 ps rise and 40 ps fall
va a 0 pulse(0 1.8 30p 50p 25p 142.5p 400p)
vb b 0 pulse(0 1.8 30p 25p 50p 182.5p 400p)
ra a 0 1k
rb b 0 1k

.control
set num_threads=1
tran 0.5p 4n 0 0.5p

let duty_supply = 1.8
let duty_from = 0.5n
let duty_to = 4n
let duty_period = 400p
set measure = 7

let duty_wave = v(a)
.include benches/lib/measure.inc
let rise_ps = duty_rise*1e12
let fall_ps = duty_fall*1e12
echo "case_duty_a_pct = $&duty_pct"
echo "case_rise_a_ps = $&rise_ps"
echo "case_fall_a_ps = $&fall_ps"
echo "case_periods_a = $&duty_periods"

let duty_wave = v(b)
.include benches/lib/measure.inc
let rise_ps = duty_rise*1e12
let fall_ps = duty_fall*1e12
echo "case_duty_b_pct = $&duty_pct"
echo "case_rise_b_ps = $&rise_ps"
echo "case_fall_b_ps = $&fall_ps"
.endc
.end
