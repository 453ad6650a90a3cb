Measurement library, duty cycle with no wave given
va a 0 pulse(0 1.8 30p 50p 25p 142.5p 400p)
ra a 0 1k

.control
set num_threads=1
tran 1p 4n 0 1p
let duty_supply = 1.8
let duty_from = 0.5n
let duty_to = 4n
let duty_period = 400p
unlet duty_wave
set measure = 7
.include benches/lib/measure.inc
echo "case_duty_pct = $&duty_pct"
.endc
.end
