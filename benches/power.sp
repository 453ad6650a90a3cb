Supply power of each block, LO running, high range
.include circuits/top.spice

.param f_lo=2.43e9 f_rf=2.44e9 a_lo=0.447 a_rf=4.47m
.csparam supply_v={vdd}

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* RF port, -40 dBm available, 50 ohm a side
vrf_p rf_src_p 0 dc 0 sin(0 {a_rf} {f_rf})
vrf_n rf_src_n 0 dc 0 sin(0 {-a_rf} {f_rf})
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* LO, 0 dBm differential, 50 ohm a side
vlo_p lo_src_p 0 dc 0 sin(0 {a_lo} {f_lo})
vlo_n lo_src_n 0 dc 0 sin(0 {-a_lo} {f_lo})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* range control outputs held in the high range
rtap_h vdd tap_high 100
rtap_l tap_low 0 100

xdut rf_p rf_n lo_p lo_n tap_high tap_low if_p if_n enable vdd 0 mixer_top
cadc_p if_p 0 1p
cadc_n if_n 0 1p

.options method=gear

.control
set num_threads=1
save i(vsupply) i(v.xdut.vsense_lo) i(v.xdut.xif.xpath.vsense_core) i(v.xdut.xif.xpath.vsense_follow) i(v.xdut.xif.xpath.vsense_bias)
tran 5p 400n 0 5p

* average each supply current over the last 100 ns
meas tran total avg i(vsupply) from=300n to=400n
meas tran lo_buffer avg i(v.xdut.vsense_lo) from=300n to=400n
meas tran core avg i(v.xdut.xif.xpath.vsense_core) from=300n to=400n
meas tran followers avg i(v.xdut.xif.xpath.vsense_follow) from=300n to=400n
meas tran bias avg i(v.xdut.xif.xpath.vsense_bias) from=300n to=400n
let power_total = -1000*total*supply_v
let power_lo = 1000*lo_buffer*supply_v
let power_core = 1000*core*supply_v
let power_follow = 1000*followers*supply_v
let power_bias = 1000*bias*supply_v
let power_rest = power_total - power_lo - power_core - power_follow - power_bias
echo "power_total_mw = $&power_total"
echo "power_lo_buffer_mw = $&power_lo"
echo "power_core_mw = $&power_core"
echo "power_followers_mw = $&power_follow"
echo "power_bias_mw = $&power_bias"
echo "power_unaccounted_mw = $&power_rest"
.endc
.end
