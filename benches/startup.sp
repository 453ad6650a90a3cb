Bias start-up after a supply ramp

.param ramp_us=1

* supply ramp from 0 V
vsup vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vramp ramp_mark 0 {ramp_us}

xbias vdd 0 vb_rf vb_bleed ib_p ib_n vcm bias

* transconductor gates behind R_p, drains on a quad switch
xrp_p g_p vb_rf 0 sky130_fd_pr__res_high_po w=5 l=1.8
xrp_n g_n vb_rf 0 sky130_fd_pr__res_high_po w=5 l=1.8
xgm_p cs_p g_p 0 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xgm_n cs_n g_n 0 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsw_p vdd vdd cs_p 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw_n vdd vdd cs_n 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bleeders
xbl_p cs_p vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbl_n cs_n vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* follower input diodes
xib_p ib_p ib_p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib_n ib_n ib_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* R_b into an OTA input gate
xrb vcm ota_in 0 sky130_fd_pr__res_high_po w=1.41 l=216
xota ota_in ota_in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 10n {ramp_us*1u+20u}

.control
set num_threads=1
echo "startup: ramp and 20 us of settling"
run

* reference current from the drop on the 2.0 kohm degeneration resistor
let ramp_end = v(ramp_mark)[0]*1e-6
let iref = v(xbias.deg)/2006
let final = iref[length(iref)-1]
let deviation = abs(iref/final - 1)
let outside = time*(deviation gt 0.05)
let last_out = vecmax(outside)
let settle = (last_out - ramp_end)*1e6
if settle lt 0
  let settle = 0
end
echo "startup: ramp ends at $&ramp_end s, final reference current $&final A"

* fail a bias that stays below half its lowest design current (17 uA at ss_cold)
if final lt 8.5e-6
  echo "startup: the bias did not start"
  let settle = (time[length(time)-1] - ramp_end)*1e6
end
echo "settle_us = $&settle"
.endc

.end
