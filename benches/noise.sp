DSB noise figure estimate, quad frozen in each phase
.include circuits/top.spice

* This is an estimate. ngspice has no periodic noise analysis and its devices are silent in
* transient, so the noise is read with the quad frozen in each phase, split at the quad, and
* averaged over the two phases.
* A switching quad multiplies its input current by a square wave. Noise ahead of it (the match's
* coil loss and R_p, the transconductor, the bleeders) reaches the IF from the signal and image
* sidebands with the signal's own conversion, so it is read at 2.42 and 2.44 GHz against the
* source noise in the same sideband. Its flicker noise goes to the LO harmonics and is dropped.
* Noise behind the quad (quad switches, ladders, tap switches, followers, bias) is read at the IF,
* 10 MHz, and referred to the EMF through the gate to IF conversion gain G. The source noise
* 4kT0 x 100 ohm converts from both sidebands, so
*   F = 1 + sum(N_pre/N_source x w)/sum(w) + N_post / (G^2 x 4kT0 x 100 x sum(w))
* with w = (gate/EMF)^2 in each sideband (benches/lib/noise.inc). Sidebands at the LO harmonics
* and the noise that the quad switches make while both conduct are left out.
* G is 2/pi times the frozen RF current into n0 per volt at the gates, times n0's impedance at the IF
* and the frozen n0 to IF gain at 10 MHz. n0's impedance comes from a copy with 1 A of differential
* AC injected there. Referred to the measured gate voltage, this product read 0.1 to 0.4 dB above
* the chain transient at tt, ss_cold and ff_hot (the model bench's product_error_db).

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* phase A: lo_gate_p high; phase B: lo_gate_n high
rlo_ap vdd lo_ap 55
rlo_an lo_an 0 55
rlo_bp lo_bp 0 55
rlo_bn vdd lo_bn 55
rtap_ah vdd tap_ah 100
rtap_al tap_al 0 100
rtap_bh vdd tap_bh 100
rtap_bl tap_bl 0 100

* port of each phase copy: 1 V differential EMF behind 50 ohm a side
vrf_ap src_ap 0 dc 0 ac 0.5
vrf_an src_an 0 dc 0 ac 0.5 180
rrf_ap src_ap rf_ap 50
rrf_an src_an rf_an 50
vrf_bp src_bp 0 dc 0 ac 0.5
vrf_bn src_bn 0 dc 0 ac 0.5 180
rrf_bp src_bp rf_bp 50
rrf_bn src_bn rf_bn 50

xphase_a rf_ap rf_an lo_ap lo_an tap_ah tap_al if_ap if_an enable vdd 0 mixer_if
xphase_b rf_bp rf_bn lo_bp lo_bn tap_bh tap_bl if_bp if_bn enable vdd 0 mixer_if
cadc_ap if_ap 0 1p
cadc_an if_an 0 1p
cadc_bp if_bp 0 1p
cadc_bn if_bn 0 1p

* copy with 1 A of differential AC into n0, gates held through R_p
rlo_cp vdd lo_cp 55
rlo_cn lo_cn 0 55
rtap_ch vdd tap_ch 100
rtap_cl tap_cl 0 100
xrp_cp vb_rf_c g_cp 0 sky130_fd_pr__res_high_po_5p73 l=2.25
xrp_cn vb_rf_c g_cn 0 sky130_fd_pr__res_high_po_5p73 l=2.25
xinject g_cp g_cn lo_cp lo_cn tap_ch tap_cl if_cp if_cn vb_rf_c enable vdd 0 mixer_ifpath inject=1
cadc_cp if_cp 0 1p
cadc_cn if_cn 0 1p

.control
set num_threads=1

* Core devices are found by their extracted names (x0, x1, ...), which are looked up in the noise
* plot. Zero vectors of every name in the const plot stand in for the names that do not exist,
* so a lookup never fails. They must be made here, before the first analysis.
let index = 0
while index < 200
  set device = x{$&index}
  let onoise.m.xphase_a.xpath.xcore.{$device}.msky130_fd_pr__nfet_01v8 = 0
  let onoise.m.xphase_a.xpath.xcore.{$device}.msky130_fd_pr__pfet_01v8 = 0
  let onoise_r.xphase_a.xpath.xcore.{$device}.x0.rbody = 0
  let index = index + 1
end

* run phase A at the IF, where the core devices are sorted
noise v(if_ap, if_an) vrf_ap lin 1 10e6 10e6 1

* sort the core devices that make noise
* A transconductor finger has a terminal at vss and a bleeder finger one at vdd (each at its own
* bulk), and both carry current. Quad and tap switches have no terminal at a rail, and the tap
* drivers and dummies carry none.
set gm_devices = ( )
set bleed_devices = ( )
set back_devices = ( )
set ladder_devices = ( )
let gm_fingers = 0
let bleed_fingers = 0
let last_index = -1
let index = 0
while index < 200
  set device = x{$&index}
  foreach kind nfet pfet
    let part = onoise.m.xphase_a.xpath.xcore.{$device}.msky130_fd_pr__{$kind}_01v8
    if part gt 0
      set path = m.xphase_a.xpath.xcore.{$device}.msky130_fd_pr__{$kind}_01v8
      let bulk_source = @{$path}[vbs]
      let drain_source = @{$path}[vds]
      let current = @{$path}[id]
      let fingers = @{$path}[nf]
      let at_rail = (abs(bulk_source) lt 0.05) | (abs(bulk_source - drain_source) lt 0.05)
      strcmp kind_order $kind nfet
      if at_rail & (abs(current) gt 10e-6) & ($kind_order eq 0)
        set gm_devices = ( $gm_devices {$device}.msky130_fd_pr__nfet_01v8 )
        let gm_fingers = gm_fingers + fingers
      end
      if at_rail & (abs(current) gt 10e-6) & ($kind_order ne 0)
        set bleed_devices = ( $bleed_devices {$device}.msky130_fd_pr__pfet_01v8 )
        let bleed_fingers = bleed_fingers + fingers
      end
      if (at_rail eq 0) | (abs(current) le 10e-6)
        set back_devices = ( $back_devices {$device}.msky130_fd_pr__{$kind}_01v8 )
      end
      let last_index = index
    end
  end
  let part = onoise_r.xphase_a.xpath.xcore.{$device}.x0.rbody
  if part gt 0
    set ladder_devices = ( $ladder_devices $device )
    let last_index = index
  end
  let index = index + 1
end
set gm_found = $&gm_fingers
set bleed_found = $&bleed_fingers
set last_found = $&last_index
echo "noise: $gm_found transconductor and $bleed_found bleeder fingers, last core device x$last_found"

* make the results plot, one value per phase
set first_plot = $curplot
setplot new
set results = $curplot
foreach name noise_pre_image noise_pre_signal noise_out_image noise_out_signal noise_gate_image noise_gate_signal
  let $name = 0*vector(2)
end
foreach name noise_post noise_ifpath back_core
  let $name = 0*vector(2)
end
let gm_front = 0
let bleed_front = 0
let match_front = 0

* read each phase copy at the IF and in both sidebands
* Indices are kept in variables, because a vector belongs to the plot that was current when it was made.
set phase = 0
foreach letter a b
  set copy = xphase_{$letter}
  foreach band if image signal
    strcmp band_order $band if
    if $band_order eq 0
      if $phase eq 0
        setplot $first_plot
      else
        noise v(if_{$letter}p, if_{$letter}n) vrf_{$letter}p lin 1 10e6 10e6 1
      end
    end
    strcmp band_order $band image
    if $band_order eq 0
      noise v({$copy}.xpath.n0_p, {$copy}.xpath.n0_n) vrf_{$letter}p lin 1 2.42e9 2.42e9 1
    end
    strcmp band_order $band signal
    if $band_order eq 0
      noise v({$copy}.xpath.n0_p, {$copy}.xpath.n0_n) vrf_{$letter}p lin 1 2.44e9 2.44e9 1
    end

    * sum the groups ahead of the quad
    let gm = 0
    foreach device $gm_devices
      let gm = gm + onoise.m.{$copy}.xpath.xcore.{$device}^2
    end
    let bleed = 0
    foreach device $bleed_devices
      let bleed = bleed + onoise.m.{$copy}.xpath.xcore.{$device}^2
    end
    let match = 0
    foreach side p n
      let match = match + onoise_r.{$copy}.xmatch.xside_{$side}.rcoil^2
      let match = match + onoise_r.{$copy}.xmatch.xside_{$side}.xrp.x0.rbody^2 + onoise_r.{$copy}.xmatch.xside_{$side}.xrp.x0.rhead^2
    end

    * sum the core devices behind the quad
    let core = 0
    foreach device $back_devices
      let core = core + onoise.m.{$copy}.xpath.xcore.{$device}^2
    end
    foreach device $ladder_devices
      let core = core + onoise_r.{$copy}.xpath.xcore.{$device}.x0.rbody^2 + onoise_r.{$copy}.xpath.xcore.{$device}.x0.rhead^2
    end
    let source = onoise_rrf_{$letter}p^2 + onoise_rrf_{$letter}n^2
    let total = onoise_spectrum^2

    * keep the sums in the results plot
    set run = $curplot
    setplot $results
    strcmp band_order $band if
    if $band_order eq 0
      let noise_post[$phase] = {$run}.total - {$run}.gm - {$run}.bleed - {$run}.match - {$run}.source
      let back_core[$phase] = {$run}.core
    else
      let noise_pre_{$band}[$phase] = {$run}.gm + {$run}.bleed + {$run}.match
      let gm_front = gm_front + {$run}.gm
      let bleed_front = bleed_front + {$run}.bleed
      let match_front = match_front + {$run}.match
    end
    destroy $run
  end
  set phase = 1
end

* read the gains of both copies in each sideband and at the IF
foreach band image signal if
  strcmp band_order $band image
  if $band_order eq 0
    ac lin 1 2.42e9 2.42e9
  end
  strcmp band_order $band signal
  if $band_order eq 0
    ac lin 1 2.44e9 2.44e9
  end
  strcmp band_order $band if
  if $band_order eq 0
    ac lin 1 10e6 10e6
  end
  set phase = 0
  foreach letter a b
    set copy = xphase_{$letter}
    let gate = mag(v({$copy}.g_p) - v({$copy}.g_n))
    let out = mag(v({$copy}.xpath.n0_p) - v({$copy}.xpath.n0_n))
    let ifpath = mag(v(if_{$letter}p) - v(if_{$letter}n))/out
    let port = mag(v(rf_{$letter}p) - v(rf_{$letter}n))
    let impedance = mag(v(xinject.n0_p) - v(xinject.n0_n))/2
    set run = $curplot
    setplot $results
    strcmp band_order $band if
    if $band_order eq 0
      let noise_ifpath[$phase] = {$run}.ifpath
      let n0_impedance_if = {$run}.impedance
    else
      let noise_gate_{$band}[$phase] = {$run}.gate
      let noise_out_{$band}[$phase] = {$run}.out
    end
    strcmp band_order $band signal
    if $band_order eq 0
      let n0_impedance_rf = {$run}.impedance
      let port_signal = {$run}.port
    end
    setplot $run
    set phase = 1
  end
  setplot $results
end

* convert the frozen RF current into n0 to the IF with the fundamental of the quad's square wave
let noise_switch_gate = mean(noise_gate_signal)
let noise_switch_port = port_signal
let noise_switch_n0 = 2/pi*mean(noise_out_signal)*n0_impedance_if/n0_impedance_rf

* combine the parts when every core finger was found
* The transconductor cell has 2 x 6 fingers and 2 x 4 bleeder fingers. The sorting loop stops at x199,
* so a device found there means that the core may hold more.
if ($gm_found eq 12) & ($bleed_found eq 8) & ($last_found lt 199)
  .include benches/lib/noise.inc
else
  echo "noise: error, the core devices were not all found"
end

* share the device noise between the groups
set combined = "$?&noise_nf_db"
if $combined eq 1
  let front = gm_front + bleed_front + match_front
  let transconductor_pct = noise_pre_pct*gm_front/front
  let bleeder_pct = noise_pre_pct*bleed_front/front
  let match_pct = noise_pre_pct*match_front/front
  let switch_ladder_pct = (100 - noise_pre_pct)*mean(back_core)/mean(noise_post)
  let follower_bias_pct = 100 - noise_pre_pct - switch_ladder_pct
  echo "match_gain_db = $&noise_match_db"
  echo "conversion_gain_db = $&noise_conversion_db"
  echo "source_nv = $&noise_source_nv"
  echo "pre_quad_nv = $&noise_pre_nv"
  echo "post_quad_nv = $&noise_post_nv"
  echo "transconductor_pct = $&transconductor_pct"
  echo "bleeder_pct = $&bleeder_pct"
  echo "match_pct = $&match_pct"
  echo "switch_ladder_pct = $&switch_ladder_pct"
  echo "follower_bias_pct = $&follower_bias_pct"
  echo "nf_dsb_db = $&noise_nf_db"
end
.endc
.end
