* Mixer top level with estimated wire loads outside the core

* gate to ADC pin, shared by the chain and the frozen-quad benches
.subckt mixer_ifpath g_p g_n lo_gate_p lo_gate_n tap_high tap_low if_p if_n vb_rf en vdd vss
+ params: probe_p=0 probe_n=0 inject=0
xcore g_p g_n lo_gate_p lo_gate_n tap_high tap_low n0_p n0_n vb_bleed vdd_core vss mixer_core
xfollow_p n0_p if_p vdd_follow vss vcm ib_follow_p follower probe={probe_p}
xfollow_n n0_n if_n vdd_follow vss vcm ib_follow_n follower probe={probe_n}
xbias vdd_bias vss en vb_rf vb_bleed ib_p ib_n vcm bias

* bench hooks: supply and follower bias ammeters, an AC current into vcm and a differential AC current into n0,
* all zero in use
vsense_core vdd vdd_core dc 0
vsense_follow vdd vdd_follow dc 0
vsense_bias vdd vdd_bias dc 0
vsense_p ib_p ib_follow_p dc 0
vsense_n ib_n ib_follow_n dc 0
iinject_vcm vss vcm dc 0 ac 0
iinject_n0p vdd n0_p dc 0 ac {inject}
iinject_n0n vdd n0_n dc 0 ac {inject} 180

* gate wires from the off-core match
cwire_gp g_p vss 20f
cwire_gn g_n vss 20f

* ladder outputs to the followers
cwire_n0p n0_p vss 15f
cwire_n0n n0_n vss 15f

* bias lines from the bias block
* vb_bleed's run across the core is in the core's extracted layout, so it has no estimate here.
cwire_vbrf vb_rf vss 30f
cwire_vcm vcm vss 20f

* follower outputs to the ADC pins
cwire_ifp if_p vss 50f
cwire_ifn if_n vss 50f
.ends mixer_ifpath

* RF port to ADC pin, without the LO buffer
.subckt mixer_if rf_p rf_n lo_gate_p lo_gate_n tap_high tap_low if_p if_n en vdd vss
+ params: probe_p=0 probe_n=0
xmatch rf_p rf_n g_p g_n vb_rf vss rf_match
xpath g_p g_n lo_gate_p lo_gate_n tap_high tap_low if_p if_n vb_rf en vdd vss mixer_ifpath
+ probe_p={probe_p} probe_n={probe_n}
.ends mixer_if

* LO lines from the buffer to the four quad gates, shared with the LO drive bench
.subckt lo_lines lo_gate_p lo_gate_n vss
cwire_lop lo_gate_p vss 30f
cwire_lon lo_gate_n vss 30f
.ends lo_lines

.subckt mixer_top rf_p rf_n lo_p lo_n tap_high tap_low if_p if_n en vdd vss
xif rf_p rf_n lo_gate_p lo_gate_n tap_high tap_low if_p if_n en vdd vss mixer_if
xlo lo_p lo_n lo_gate_p lo_gate_n en vdd_lo vss lo_buffer

* supply ammeter of the LO buffer, zero in use
vsense_lo vdd vdd_lo dc 0

* LO lines to the quad gates
xlines lo_gate_p lo_gate_n vss lo_lines

* tap control lines from the range control
cwire_th tap_high vss 10f
cwire_tl tap_low vss 10f

* enable line to the bias block and the LO buffer
cwire_en en vss 10f
.ends mixer_top
