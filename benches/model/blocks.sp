Model parameters from block simulations, quad frozen
.include circuits/top.spice

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* symmetric gate drive about vb_rf through R_p, high range
vdiff_a diff_a 0 dc 0 ac 1
edrive_ap drive_ap vb_rf_a diff_a 0 0.5
edrive_an drive_an vb_rf_a diff_a 0 -0.5
xrp_ap drive_ap g_ap 0 sky130_fd_pr__res_high_po_5p73 l=2.25
xrp_an drive_an g_an 0 sky130_fd_pr__res_high_po_5p73 l=2.25
rlo_ap vdd lo_ap 55
rlo_an lo_an 0 55
rtap_ah vdd tap_ah 100
rtap_al tap_al 0 100
xa g_ap g_an lo_ap lo_an tap_ah tap_al if_ap if_an vb_rf_a enable vdd 0 mixer_ifpath
cadc_ap if_ap 0 1p
cadc_an if_an 0 1p

* the same drive, low range
vdiff_b diff_b 0 dc 0 ac 1
edrive_bp drive_bp vb_rf_b diff_b 0 0.5
edrive_bn drive_bn vb_rf_b diff_b 0 -0.5
xrp_bp drive_bp g_bp 0 sky130_fd_pr__res_high_po_5p73 l=2.25
xrp_bn drive_bn g_bn 0 sky130_fd_pr__res_high_po_5p73 l=2.25
rlo_bp vdd lo_bp 55
rlo_bn lo_bn 0 55
rtap_bh tap_bh 0 100
rtap_bl vdd tap_bl 100
xb g_bp g_bn lo_bp lo_bn tap_bh tap_bl if_bp if_bn vb_rf_b enable vdd 0 mixer_ifpath
cadc_bp if_bp 0 1p
cadc_bn if_bn 0 1p

* 1 A differential AC into n0, gates held, high range
xrp_cp vb_rf_c g_cp 0 sky130_fd_pr__res_high_po_5p73 l=2.25
xrp_cn vb_rf_c g_cn 0 sky130_fd_pr__res_high_po_5p73 l=2.25
rlo_cp vdd lo_cp 55
rlo_cn lo_cn 0 55
rtap_ch vdd tap_ch 100
rtap_cl tap_cl 0 100
xc g_cp g_cn lo_cp lo_cn tap_ch tap_cl if_cp if_cn vb_rf_c enable vdd 0 mixer_ifpath inject=1
cadc_cp if_cp 0 1p
cadc_cn if_cn 0 1p

* 1 V AC on a supply of its own, high range
vsupply_d vdd_d 0 dc {vdd} ac 1
xrp_dp vb_rf_d g_dp 0 sky130_fd_pr__res_high_po_5p73 l=2.25
xrp_dn vb_rf_d g_dn 0 sky130_fd_pr__res_high_po_5p73 l=2.25
rlo_dp vdd_d lo_dp 55
rlo_dn lo_dn 0 55
rtap_dh vdd_d tap_dh 100
rtap_dl tap_dl 0 100
xd g_dp g_dn lo_dp lo_dn tap_dh tap_dl if_dp if_dn vb_rf_d enable vdd_d 0 mixer_ifpath
cadc_dp if_dp 0 1p
cadc_dn if_dn 0 1p

* port to gate through the match, 1 V differential EMF behind 50 ohm a side
vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50
rlo_ep vdd lo_ep 55
rlo_en lo_en 0 55
rtap_eh vdd tap_eh 100
rtap_el tap_el 0 100
xe rf_p rf_n lo_ep lo_en tap_eh tap_el if_ep if_en enable vdd 0 mixer_if
cadc_ep if_ep 0 1p
cadc_en if_en 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* rest point of the high range
op
let supply_v = v(vdd)
let n0_rest = v(xa.n0_p)
echo "block_supply_v = $&supply_v"
echo "block_n0_rest_v = $&n0_rest"


* spot frequencies
foreach frequency 1e5 1e7 2.43e9 2.44e9 2.45e9
  ac lin 1 $frequency $frequency
  let gate_re = real(v(g_ap) - v(g_an))
  let gate_im = imag(v(g_ap) - v(g_an))
  let gate_n0_re = real(v(xa.n0_p) - v(xa.n0_n))
  let gate_n0_im = imag(v(xa.n0_p) - v(xa.n0_n))
  let inject_n0_re = real(v(xc.n0_p) - v(xc.n0_n))
  let inject_n0_im = imag(v(xc.n0_p) - v(xc.n0_n))
  let match_gain = mag(v(xe.g_p) - v(xe.g_n)) / mag(v(rf_p) - v(rf_n))
  let high_gain = mag(v(if_ap) - v(if_an)) / mag(v(g_ap) - v(g_an))
  let low_gain = mag(v(if_bp) - v(if_bn)) / mag(v(g_bp) - v(g_bn))
  let supply_p_re = real(v(if_dp))
  let supply_p_im = imag(v(if_dp))
  let supply_n_re = real(v(if_dn))
  let supply_n_im = imag(v(if_dn))
  wrdata spot_$frequency gate_re gate_im gate_n0_re gate_n0_im inject_n0_re inject_n0_im match_gain high_gain low_gain supply_p_re supply_p_im supply_n_re supply_n_im
end

* IF response of each range
ac dec 100 1e5 1e9
let high_response = mag(v(if_ap) - v(if_an)) / mag(v(g_ap) - v(g_an))
let low_response = mag(v(if_bp) - v(if_bn)) / mag(v(g_bp) - v(g_bn))
wrdata response.dat high_response low_response
.endc
.end
