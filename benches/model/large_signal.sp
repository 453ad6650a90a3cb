Large-signal transconductance at 2.44 GHz for the model, quad frozen
.include circuits/top.spice

* Each level runs 15 RF periods from the operating point, far shorter than the bias loops' settling,
* so the loops hold their rest point as they do under an RF tone.
.param f_rf=2.44e9 a_gate=0.01
.param t_step={1/(f_rf*200)} t_window={5/f_rf} t_stop={15/f_rf}
.csparam f_rf={f_rf} t_step={t_step} t_window={t_window} t_stop={t_stop}

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* symmetric gate drive about vb_rf through R_p, high range
vdiff diff 0 dc 0 sin(0 {a_gate} {f_rf})
edrive_p drive_p vb_rf diff 0 0.5
edrive_n drive_n vb_rf diff 0 -0.5
xrp_p drive_p g_p 0 sky130_fd_pr__res_high_po_5p73 l=2.25
xrp_n drive_n g_n 0 sky130_fd_pr__res_high_po_5p73 l=2.25
rlo_p vdd lo_p 55
rlo_n lo_n 0 55
rtap_h vdd tap_h 100
rtap_l tap_l 0 100
xdut g_p g_n lo_p lo_n tap_h tap_l if_p if_n vb_rf enable vdd 0 mixer_ifpath
cadc_p if_p 0 1p
cadc_n if_n 0 1p

.control
set num_threads=1
set measure = 1
save v(g_p) v(g_n) v(xdut.n0_p) v(xdut.n0_n)

* gate and n0 amplitudes at the RF over the last ten periods of each level
foreach level 0.004 0.01 0.02 0.03 0.05 0.08 0.12 0.16 0.2 0.25 0.3 0.4
  alterparam a_gate=$level
  reset
  tran $&t_step $&t_stop 0 $&t_step
  linearize v(g_p) v(g_n) v(xdut.n0_p) v(xdut.n0_n)
  let grid = time[1] - time[0]
  let first = floor(t_window/grid + 0.5)
  let last = length(time) - 1
  let dft_time = time[first, last]
  let dft_freq = f_rf
  let dft_in = (v(g_p) - v(g_n))[first, last]
  .include benches/lib/measure.inc
  let gate_amplitude = dft_amp
  let dft_in = (v(xdut.n0_p) - v(xdut.n0_n))[first, last]
  .include benches/lib/measure.inc
  let n0_amplitude = dft_amp
  echo "level_gate_v = $&gate_amplitude"
  echo "level_n0_v = $&n0_amplitude"
end
.endc
.end
