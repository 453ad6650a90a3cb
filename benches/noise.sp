DSB noise figure estimate, quad frozen in each phase
.include circuits/top.spice

* This is an estimate. ngspice has no periodic noise analysis and its devices are silent in
* transient, so the gate-referred noise of the frozen chain at 10 MHz, averaged over both
* phases, is compared with the source noise that the match delivers to the gates at 2.44 GHz.
* The gate bias resistors are seen from a low impedance at 10 MHz, which overstates their
* share, and every noise term is raised by (pi/2)^2/2 for post-quad noise that the switching
* does not fold.

vsupply vdd 0 {vdd}

* phase A: lo_gate_p high; phase B: lo_gate_n high
rlo_ap vdd lo_gate_ap 55
rlo_an lo_gate_an 0 55
rlo_bp lo_gate_bp 0 55
rlo_bn vdd lo_gate_bn 55
rtap_h vdd tap_high 100
rtap_l tap_low 0 100

* gate drive of each phase copy, from vb_rf through 200 ohm
vdrive_a vb_rf_a drive_an dc 0 ac 1
xrp_ap vb_rf_a g_ap 0 sky130_fd_pr__res_high_po w=5 l=1.8
xrp_an drive_an g_an 0 sky130_fd_pr__res_high_po w=5 l=1.8
vdrive_b vb_rf_b drive_bn dc 0 ac 1
xrp_bp vb_rf_b g_bp 0 sky130_fd_pr__res_high_po w=5 l=1.8
xrp_bn drive_bn g_bn 0 sky130_fd_pr__res_high_po w=5 l=1.8

xphase_a g_ap g_an lo_gate_ap lo_gate_an tap_high tap_low if_ap if_an vb_rf_a vdd 0 mixer_ifpath
xphase_b g_bp g_bn lo_gate_bp lo_gate_bn tap_high tap_low if_bp if_bn vb_rf_b vdd 0 mixer_ifpath
cadc_ap if_ap 0 1p
cadc_an if_an 0 1p
cadc_bp if_bp 0 1p
cadc_bn if_bn 0 1p

* match copy: port EMF to gate voltage at 2.44 GHz
vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50
xmatch rf_p rf_n lo_gate_ap lo_gate_an tap_high tap_low if_mp if_mn vdd 0 mixer_if
cadc_mp if_mp 0 1p
cadc_mn if_mn 0 1p

.control
set num_threads=1

* gate-referred noise density of each phase at 10 MHz
noise v(if_ap, if_an) vdrive_a lin 1 10e6 10e6
let density = inoise_spectrum^2
set gate_noise_a = $&density
noise v(if_bp, if_bn) vdrive_b lin 1 10e6 10e6
let density = inoise_spectrum^2
set gate_noise_b = $&density

* source noise at the gates: 4kT0 x 100 ohm through the match
ac lin 1 2.44e9 2.44e9
let match_gain = mag(v(xmatch.g_p) - v(xmatch.g_n))
let source_noise = 4*1.380649e-23*290*100*match_gain^2
let device_noise = 1.2337*($gate_noise_a + $gate_noise_b)/2
let nf = 10*log10(1 + device_noise/source_noise)
let gate_nv = 1e9*sqrt(device_noise)
let match_db = 20*log10(match_gain)
echo "match_gain_db = $&match_db"
echo "gate_noise_nv = $&gate_nv"
echo "nf_dsb_db = $&nf"
.endc
.end
