Wake-up from enable low, split into the bias and LO buffer and the chain
.include circuits/top.spice

* The wake-up time is the sum of two parts, because one run from enable to a settled IF takes about
* 3 us with the LO running. The bias and the LO buffer wake from the off state in runs of their own
* (the bias without the LO, so its run can take long steps). The chain then runs from the settled
* bias with the ladders at vdd and the coupling capacitors at their off-state charge, which is zero,
* because n0 and vcm both rest at vdd. The whole run is make wake-whole (benches/wake_whole.sp).
.param f_lo=2.43e9 f_rf=2.44e9 f_if=10e6
.param a_lo=0.447 a_rf=4.47m
.param lo_on=0 rf_on=0 enable_start=0 t_enable=10n
* The chain part takes a maximum step of 10 ps, because its 0.5 dB band compares the gain with the run's own
* last window, and 10 ps moved the chain's gain by 0.05 dB at most against 5 ps (step deck, ss_cold).
.param t_bias=4u t_lo=20n t_chain=400n tmax_ps=10 chain_part=1
.csparam f_lo={f_lo} f_rf={f_rf} f_if={f_if} t_enable={t_enable} t_bias={t_bias} t_lo={t_lo} t_chain={t_chain}
.csparam supply_v={vdd} tmax={tmax_ps*1p} chain_part={chain_part}

vsupply vdd 0 {vdd}

* enable rises at t_enable, or is high from the start
venable enable 0 pwl(0 {vdd*enable_start} {t_enable} {vdd*enable_start} {t_enable+100p} {vdd})

* RF port, -40 dBm available, 50 ohm a side, grounded at DC
vrf_p rf_src_p 0 dc 0 sin(0 {a_rf*rf_on} {f_rf})
vrf_n rf_src_n 0 dc 0 sin(0 {-a_rf*rf_on} {f_rf})
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* LO, 0 dBm differential, 50 ohm a side
vlo_p lo_src_p 0 dc 0 sin(0 {a_lo*lo_on} {f_lo})
vlo_n lo_src_n 0 dc 0 sin(0 {-a_lo*lo_on} {f_lo})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* range control outputs holding the high range, as it keeps its range while enable is low
rtap_h vdd tap_high 100
rtap_l tap_low 0 100

xdut rf_p rf_n lo_p lo_n tap_high tap_low if_p if_n enable vdd 0 mixer_top
cadc_p if_p 0 1p
cadc_n if_n 0 1p

* off state of the ladders and the follower inputs
* With enable low both ends of each coupling capacitor rest at vdd, so these hold in every run.
.ic v(xdut.xif.xpath.n0_p)={vdd} v(xdut.xif.xpath.n0_n)={vdd}
.ic v(xdut.xif.xpath.xfollow_p.inp)={vdd} v(xdut.xif.xpath.xfollow_n.inp)={vdd}

.options method=gear

.control
set num_threads=1
set measure = 1

* settled bias outputs with enable high
alterparam enable_start=1
reset
op
let final = v(xdut.xif.vb_rf)
set final_vbrf = $&final
let final = v(xdut.xif.xpath.vb_bleed)
set final_vbleed = $&final
let final = v(xdut.xif.xpath.vcm)
set final_vcm = $&final
let final = i(v.xdut.xif.xpath.vsense_p)
set final_ib = $&final

* wake the bias with the LO stopped; each output's last entry into a 1 % band is its settling time
alterparam enable_start=0
reset
save v(xdut.xif.vb_rf) v(xdut.xif.xpath.vb_bleed) v(xdut.xif.xpath.vcm) i(v.xdut.xif.xpath.vsense_p)
tran 1n $&t_bias 0 10n
let band_vbrf = abs(v(xdut.xif.vb_rf) - $final_vbrf) - 0.01*abs($final_vbrf)
let band_vbleed = abs(v(xdut.xif.xpath.vb_bleed) - $final_vbleed) - 0.01*abs($final_vbleed)
let band_vcm = abs(v(xdut.xif.xpath.vcm) - $final_vcm) - 0.01*abs($final_vcm)
let band_ib = abs(i(v.xdut.xif.xpath.vsense_p) - $final_ib) - 0.01*abs($final_ib)
meas tran settle_vbrf when band_vbrf=0 cross=last
meas tran settle_vbleed when band_vbleed=0 cross=last
meas tran settle_vcm when band_vcm=0 cross=last
meas tran settle_ib when band_ib=0 cross=last
let wake_bias = 0
foreach settle settle_vbrf settle_vbleed settle_vcm settle_ib
  if ($settle - t_enable)*1e6 gt wake_bias
    let wake_bias = ($settle - t_enable)*1e6
  end
end
echo "wake_bias_us = $&wake_bias"
set bias_part = $&wake_bias

* wake the LO buffer with the LO running; it is awake from the end of the last LO period whose
* differential gate voltage averages more than 4 % of the supply (a duty cycle outside 50 +/- 2 %) or
* in which either gate line misses 20 % or 80 % of the supply
alterparam lo_on=1
reset
save v(xdut.lo_gate_p) v(xdut.lo_gate_n)
tran 5p $&t_lo 0 5p
let lo_diff = v(xdut.lo_gate_p) - v(xdut.lo_gate_n)
let period = 1/f_lo
let t_from = t_enable
let t_awake = t_enable
while t_from + period le t_lo
  let t_to = t_from + period
  meas tran period_mean avg lo_diff from=$&t_from to=$&t_to
  meas tran high_p max v(xdut.lo_gate_p) from=$&t_from to=$&t_to
  meas tran low_p min v(xdut.lo_gate_p) from=$&t_from to=$&t_to
  meas tran high_n max v(xdut.lo_gate_n) from=$&t_from to=$&t_to
  meas tran low_n min v(xdut.lo_gate_n) from=$&t_from to=$&t_to
  let swing_short = (high_p lt 0.8*supply_v) | (low_p gt 0.2*supply_v) | (high_n lt 0.8*supply_v) | (low_n gt 0.2*supply_v)
  if (abs(period_mean) gt 0.04*supply_v) | swing_short
    let t_awake = t_to
  end
  let t_from = t_to
end
let wake_lo = (t_awake - t_enable)*1e6
if t_awake gt t_lo - 5*period
  echo "wake: error, the LO buffer is still not running in the last five LO periods"
  quit 1
end
echo "wake_lo_us = $&wake_lo"
set lo_part = $&wake_lo

* the later of the bias and the LO buffer, which the model takes as its wake time
let wake_blocks = $bias_part
if $lo_part gt $bias_part
  let wake_blocks = $lo_part
end
echo "wake_blocks_us = $&wake_blocks"
set blocks_part = $&wake_blocks

* run the chain from the settled bias and the off-state ladders, unless only the blocks are wanted
if chain_part ne 0
  alterparam enable_start=1
  alterparam rf_on=1
  reset
  save v(rf_p) v(rf_n) v(if_p) v(if_n)
  tran 5p $&t_chain 0 $&tmax
  linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
  let wake_from = 0
  .include benches/lib/wake.inc
  let wake_chain = wake_time_us
  echo "wake_chain_settled_gain_db = $&wake_gain_db"
  echo "wake_chain_reference_us = $&wake_reference_us"
  echo "wake_chain_us = $&wake_chain"

  let wake_total = $blocks_part + wake_chain
  echo "wake_us = $&wake_total"
end
.endc
.end
