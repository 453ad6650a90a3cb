Measurement library, duty cycle of a wave that stops switching inside the window
va a 0 pwl(0 0 0.2n 1.8 0.4n 0 0.6n 1.8 0.8n 0 1.0n 1.8 1.2n 0 1.4n 1.8 1.6n 0 1.8n 1.8)
ra a 0 1k

.control
set num_threads=1

* four good periods, then the wave rests high for the rest of the window
tran 1p 4n 0 1p
let duty_supply = 1.8
let duty_from = 0.1n
let duty_to = 4n
let duty_period = 400p
let duty_wave = v(a)
set measure = 7
.include benches/lib/measure.inc
echo "case_duty_pct = $&duty_pct"
.endc
.end
