Follower loop gain in place, quad frozen
.include circuits/top.spice

vsupply vdd 0 {vdd}

* gates biased through 200 ohm from vb_rf in each copy
xrp_pp vb_rf_p g_pp 0 sky130_fd_pr__res_high_po w=5 l=1.8
xrp_pn vb_rf_p g_pn 0 sky130_fd_pr__res_high_po w=5 l=1.8
xrp_np vb_rf_n g_np 0 sky130_fd_pr__res_high_po w=5 l=1.8
xrp_nn vb_rf_n g_nn 0 sky130_fd_pr__res_high_po w=5 l=1.8

* quad gates held through the LO buffer's output resistance, high range
rlo_p vdd lo_gate_p 55
rlo_n lo_gate_n 0 55
rtap_h vdd tap_high 100
rtap_l tap_low 0 100

* one copy a side, each with its own probe driven
xpos g_pp g_pn lo_gate_p lo_gate_n tap_high tap_low if_pp if_pn vb_rf_p vdd 0 mixer_ifpath probe_p=1
xneg g_np g_nn lo_gate_p lo_gate_n tap_high tap_low if_np if_nn vb_rf_n vdd 0 mixer_ifpath probe_n=1
cadc_pp if_pp 0 1p
cadc_pn if_pn 0 1p
cadc_np if_np 0 1p
cadc_nn if_nn 0 1p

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
.endc
.end
