LO drive margin of the LO buffer into the quad
.include circuits/top.spice
.include circuits/quad.spice

* The quad carries its share of the transconductor's current from a held ladder level, so its common
* sources follow the higher gate as they do in the chain.
.param f_lo=2.43e9 a_lo_nominal=0.447 level_db=0 quad_ma=0.35 ladder_drop=0.3
.param t_stop=12n periods=8
.csparam f_lo={f_lo} t_stop={t_stop} periods={periods} supply_v={vdd}

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* LO, differential, 50 ohm a side
vlo_p lo_src_p 0 dc 0 sin(0 {a_lo_nominal*pwr(10, level_db/20)} {f_lo})
vlo_n lo_src_n 0 dc 0 sin(0 {-a_lo_nominal*pwr(10, level_db/20)} {f_lo})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* buffer and its supply ammeter
vsense_lo vdd vdd_lo dc 0
xlo lo_p lo_n lo_gate_p lo_gate_n enable vdd_lo 0 lo_buffer

* LO lines and quad gates
xlines lo_gate_p lo_gate_n 0 lo_lines
* the drawn core's own LO wiring, 6 fF a line when extracted
cwire_core_p lo_gate_p 0 6f
cwire_core_n lo_gate_n 0 6f
xquad cs_p cs_n lo_gate_p lo_gate_n out out 0 quad
vladder out 0 {vdd - ladder_drop}
icore_p cs_p 0 {quad_ma*1m}
icore_n cs_n 0 {quad_ma*1m}

.options method=gear

.control
set num_threads=1
save v(lo_gate_p) v(lo_gate_n) i(vsense_lo)
let period = 1/f_lo
let duty_period = period
let duty_supply = supply_v
let duty_to = t_stop
let duty_from = t_stop - periods*period
let duty_errors = 0*vector(6) - 1
let edges = 0*vector(12) - 1
let case = 0
set names = ( high nominal low )
let slot = 0

foreach drive 6 0 -6
  let slot = slot + 1
  set level = $names[$&slot]
  alterparam level_db=$drive
  reset
  tran 1p $&t_stop 0 1p

  * duty cycle and edges of each gate line
  foreach line p n
    let duty_wave = v(lo_gate_{$line})
    set measure = 7
    .include benches/lib/measure.inc
    let rise_ps = 1e12*duty_rise
    let fall_ps = 1e12*duty_fall
    echo "duty_{$line}_{$level}_pct = $&duty_pct"
    echo "rise_{$line}_{$level}_ps = $&rise_ps"
    echo "fall_{$line}_{$level}_ps = $&fall_ps"
    let duty_errors[case] = abs(duty_pct - 50)
    let edges[2*case] = rise_ps
    let edges[2*case + 1] = fall_ps
    let case = case + 1
  end

  * buffer power at the nominal drive
  if $drive = 0
    meas tran lo_current avg i(vsense_lo) from=$&duty_from to=$&duty_to
    let power = 1000*lo_current*supply_v
    echo "power_mw = $&power"
  end
end

* worst duty-cycle error and slowest edge over both lines and the three drives
* Every case starts at -1, so a case whose measure failed leaves no worst figure.
if (vecmin(duty_errors) lt 0) | (vecmin(edges) lt 0)
  echo "lo_drive: error, a gate line did not switch through 10 and 90 % of the supply at every drive"
else
  let duty_error = vecmax(duty_errors)
  let edge = vecmax(edges)
  echo "duty_error_pct = $&duty_error"
  echo "edge_ps = $&edge"
end
.endc
.end
