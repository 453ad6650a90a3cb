Bias start-up after a supply ramp
.include circuits/top.spice

.param ramp_us=1

* supply ramp from 0 V
vsup vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vramp ramp_mark 0 {ramp_us}

* enable held high
ren vdd enable 100

* RF port grounded through 50 ohm a side
rport_p port_p 0 50
rport_n port_n 0 50

* quad frozen through the LO buffer's output resistance, high range
rlo_p vdd lo_gate_p 55
rlo_n lo_gate_n 0 55
rtap_h vdd tap_high 100
rtap_l tap_low 0 100

* bias block with the loads that it has in the chain
xmif port_p port_n lo_gate_p lo_gate_n tap_high tap_low if_p if_n enable vdd 0 mixer_if
cadc_p if_p 0 1p
cadc_n if_n 0 1p

.tran 10n {ramp_us*1u+20u}

.control
set num_threads=1
save v(vdd) v(xmif.vb_rf) v(xmif.xpath.vb_bleed) v(xmif.xpath.vcm) v(xmif.xpath.n0_p) v(xmif.xpath.n0_n) v(xmif.xpath.xbias.deg) i(v.xmif.xpath.vsense_p) i(v.xmif.xpath.vsense_n)
save v(ramp_mark)
echo "startup: ramp and 20 us of settling"
run

* read the reference current on the 4.8 kohm degeneration resistor
let ramp_end = v(ramp_mark)[0]*1e-6
let iref = v(xmif.xpath.xbias.deg)/4792

* settle each output to 5 % of its final value
* The quad currents are read as the drops across their ladders, which return to vdd. A voltage that
* ends below 0.1*vdd is held to 5 % of 0.1*vdd instead, so that a node resting near 0 V is not
* judged against its own noise. Currents have no floor.
set measure = 5
let settle_from = ramp_end
let settle_floor = 0
let settle_wave = iref
.include benches/lib/measure.inc
let settle_ref = settle_time*1e6
let final_ref = settle_final
let settle_wave = i(v.xmif.xpath.vsense_p)
.include benches/lib/measure.inc
let settle_ib_p = settle_time*1e6
let settle_wave = i(v.xmif.xpath.vsense_n)
.include benches/lib/measure.inc
let settle_ib_n = settle_time*1e6
let settle_floor = 0.005*v(vdd)[length(time)-1]
let settle_wave = v(vdd) - v(xmif.xpath.n0_p)
.include benches/lib/measure.inc
let settle_quad_p = settle_time*1e6
let settle_wave = v(vdd) - v(xmif.xpath.n0_n)
.include benches/lib/measure.inc
let settle_quad_n = settle_time*1e6
let settle_wave = v(xmif.vb_rf)
.include benches/lib/measure.inc
let settle_vb_rf = settle_time*1e6
let settle_wave = v(xmif.xpath.vb_bleed)
.include benches/lib/measure.inc
let settle_vb_bleed = settle_time*1e6
let settle_wave = v(xmif.xpath.vcm)
.include benches/lib/measure.inc
let settle_vcm = settle_time*1e6
echo "settle_ref_us = $&settle_ref"
echo "settle_ib_p_us = $&settle_ib_p"
echo "settle_ib_n_us = $&settle_ib_n"
echo "settle_quad_p_us = $&settle_quad_p"
echo "settle_quad_n_us = $&settle_quad_n"
echo "settle_vb_rf_us = $&settle_vb_rf"
echo "settle_vb_bleed_us = $&settle_vb_bleed"
echo "settle_vcm_us = $&settle_vcm"

* take the latest output, the reference current included
set measure = 4
set extreme_names = ( settle_ref settle_ib_p settle_ib_n settle_quad_p settle_quad_n settle_vb_rf settle_vb_bleed settle_vcm )
.include benches/lib/measure.inc
let settle = extreme_max
echo "startup: ramp ends at $&ramp_end s, final reference current $&final_ref A"

* fail a bias that stays below half its lowest design current (18.8 uA at ss_cold)
if final_ref lt 9.4e-6
  echo "startup: the bias did not start"
  let settle = (time[length(time)-1] - ramp_end)*1e6 + 0*settle
end
echo "settle_us = $&settle"
.endc

.end
