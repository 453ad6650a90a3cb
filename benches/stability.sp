Follower and bias loop gains in place, quad frozen
.include circuits/top.spice

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* gates biased through 200 ohm from vb_rf in each copy
xrp_pp vb_rf_p g_pp 0 sky130_fd_pr__res_high_po_5p73 l=2.25
xrp_pn vb_rf_p g_pn 0 sky130_fd_pr__res_high_po_5p73 l=2.25
xrp_np vb_rf_n g_np 0 sky130_fd_pr__res_high_po_5p73 l=2.25
xrp_nn vb_rf_n g_nn 0 sky130_fd_pr__res_high_po_5p73 l=2.25

* quad gates held through the LO buffer's output resistance, high range
rlo_p vdd lo_gate_p 55
rlo_n lo_gate_n 0 55
rtap_h vdd tap_high 100
rtap_l tap_low 0 100

* one copy a side, each with its own probe driven
xpos g_pp g_pn lo_gate_p lo_gate_n tap_high tap_low if_pp if_pn vb_rf_p enable vdd 0 mixer_ifpath probe_p=1
xneg g_np g_nn lo_gate_p lo_gate_n tap_high tap_low if_np if_nn vb_rf_n enable vdd 0 mixer_ifpath probe_n=1
cadc_pp if_pp 0 1p
cadc_pn if_pn 0 1p
cadc_np if_np 0 1p
cadc_nn if_nn 0 1p

* bias block with the loads that it has in the chain
rport_p port_p 0 50
rport_n port_n 0 50
rlo_bias_p vdd lo_bias_p 55
rlo_bias_n lo_bias_n 0 55
rtap_bias_h vdd tap_bias_h 100
rtap_bias_l tap_bias_l 0 100
xmif port_p port_n lo_bias_p lo_bias_n tap_bias_h tap_bias_l out_p out_n enable vdd 0 mixer_if
cadc_p out_p 0 1p
cadc_n out_n 0 1p

.control
set num_threads=1
set measure = 2
ac dec 100 1e5 1e10

* loop gain T = -v(out)/v(inn) across each probe
let pm_loop = -v(if_pp)/v(xpos.xfollow_p.inn)
.include benches/lib/measure.inc
let margin_pos = pm_deg
let unity_pos = pm_fu/1e6
let pm_loop = -v(if_nn)/v(xneg.xfollow_n.inn)
.include benches/lib/measure.inc
let margin_neg = pm_deg
let unity_neg = pm_fu/1e6
echo "unity_pos_mhz = $&unity_pos"
echo "unity_neg_mhz = $&unity_neg"
echo "pm_pos_deg = $&margin_pos"
echo "pm_neg_deg = $&margin_neg"

* check that the bias block left its zero-current state
* A bias block at zero current would read every loop below unity, so below half the lowest design
* current (18.8 uA at ss_cold) the run prints no vcm or bias margin.
op
let running_ref = v(xmif.xpath.xbias.deg)/4792
echo "stability: reference current $&running_ref A"
set op_plot = $curplot
setplot const
let bias_running = {$op_plot}.running_ref gt 9.4e-6

* Each run drives one probe of the bias block in xmif. The follower probes still drive xpos and xneg,
* which share only the ideal supply with xmif. The loop gain is T = -v(after)/v(before) across the probe.
* Voltage injection serves the four gate breaks, each driven by a diode or a large decoupling
* capacitor, and reads within 1 deg of Middlebrook's method there.
set measure = 3

* break the beta multiplier at the xm4 gate
* Its loop transmission is positive, so T is negative at DC (phase 180 deg). It is read against
* the same -1 point as the other loops, which gives 180 deg while |T| stays below 1.
alter @v.xmif.xpath.xbias.vprobe_beta[acmag] = 1
ac dec 50 1 1e10
alter @v.xmif.xpath.xbias.vprobe_beta[acmag] = 0
set loop_name = "beta multiplier"
let pm_loop = -v(xmif.xpath.xbias.pbias)/v(xmif.xpath.xbias.pbias_probe)
.include benches/lib/measure.inc
let unity_loop = pm_fu/1e6
echo "dc_beta_db = $&pm_dc_db"
echo "unity_beta_mhz = $&unity_loop"
echo "pm_beta_deg = $&pm_deg"
set loop_plot = $curplot
setplot const
let margin_beta = {$loop_plot}.pm_deg

* break the gm reference loop at the xpo gate
alter @v.xmif.xpath.xbias.xgmref.vprobe[acmag] = 1
ac dec 50 1 1e10
alter @v.xmif.xpath.xbias.xgmref.vprobe[acmag] = 0
set loop_name = "gm reference"
let pm_loop = -v(xmif.xpath.xbias.xgmref.y)/v(xmif.xpath.xbias.xgmref.ydrv)
.include benches/lib/measure.inc
let unity_loop = pm_fu/1e6
echo "dc_gm_db = $&pm_dc_db"
echo "unity_gm_mhz = $&unity_loop"
echo "pm_gm_deg = $&pm_deg"
set loop_plot = $curplot
setplot const
let margin_gm = {$loop_plot}.pm_deg

* break the dref reference loop at the xmb gate
alter @v.xmif.xpath.xbias.vprobe_dref[acmag] = 1
ac dec 50 1 1e10
alter @v.xmif.xpath.xbias.vprobe_dref[acmag] = 0
set loop_name = "dref reference"
let pm_loop = -v(xmif.xpath.xbias.pflat)/v(xmif.xpath.xbias.pflat_probe)
.include benches/lib/measure.inc
let unity_loop = pm_fu/1e6
echo "dc_dref_db = $&pm_dc_db"
echo "unity_dref_mhz = $&unity_loop"
echo "pm_dref_deg = $&pm_deg"
set loop_plot = $curplot
setplot const
let margin_dref = {$loop_plot}.pm_deg

* break the replica loop at the xrbleed gate
alter @v.xmif.xpath.xbias.vprobe_bleed[acmag] = 1
ac dec 50 1 1e10
alter @v.xmif.xpath.xbias.vprobe_bleed[acmag] = 0
set loop_name = "vb_bleed replica"
let pm_loop = -v(xmif.xpath.vb_bleed)/v(xmif.xpath.xbias.vb_bleed_probe)
.include benches/lib/measure.inc
let unity_loop = pm_fu/1e6
echo "dc_bleed_db = $&pm_dc_db"
echo "unity_bleed_mhz = $&unity_loop"
echo "pm_bleed_deg = $&pm_deg"
set loop_plot = $curplot
setplot const
let margin_bleed = {$loop_plot}.pm_deg

* break the vcm buffer at the xbuf_fb gate, by Middlebrook's method
* Near its crossover of several hundred MHz the buffer output is not low against the gate, and
* voltage injection alone reads about 10 deg high. A second run injects current into vcm, and
* T = (Tv*Ti - 1)/(Tv + Ti + 2) with Ti = -i(return)/i(forward).
alter @v.xmif.xpath.xbias.vprobe_vcm[acmag] = 1
ac dec 50 1 1e10
alter @v.xmif.xpath.xbias.vprobe_vcm[acmag] = 0
set voltage_plot = $curplot
alter @i.xmif.xpath.iinject_vcm[acmag] = 1
ac dec 50 1 1e10
alter @i.xmif.xpath.iinject_vcm[acmag] = 0
let voltage_ratio = -{$voltage_plot}.v(xmif.xpath.vcm)/{$voltage_plot}.v(xmif.xpath.xbias.vcm_probe)
let current_forward = -i(v.xmif.xpath.xbias.vprobe_vcm)
let current_ratio = (1 - current_forward)/current_forward
set loop_name = "vcm buffer"
let pm_loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
.include benches/lib/measure.inc
let unity_loop = pm_fu/1e6
echo "dc_vcm_db = $&pm_dc_db"
echo "unity_vcm_mhz = $&unity_loop"
set loop_plot = $curplot
setplot const
let margin_vcm = {$loop_plot}.pm_deg

* take the worst bias loop, the vcm buffer included
set measure = 4
set extreme_names = ( margin_beta margin_gm margin_dref margin_bleed margin_vcm )
.include benches/lib/measure.inc
if bias_running eq 0
  echo "stability: error, the bias block rests at zero current"
  unlet margin_vcm extreme_min
end
echo "pm_vcm_deg = $&margin_vcm"
echo "pm_bias_deg = $&extreme_min"
.endc
.end
