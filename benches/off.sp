Supply current with enable low and the LO running
.include circuits/top.spice

* The current is averaged over whole LO periods of a short transient, because an operating point with
* the LO stopped would leave the LO buffer's clamp untested.
.param f_lo=2.43e9 a_lo=0.447
.param periods=24 t_stop=20n
.csparam f_lo={f_lo} periods={periods} t_stop={t_stop}

vsupply vdd 0 {vdd}

* enable held low
venable enable 0 0

* RF port terminated, 50 ohm a side
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* LO, 0 dBm differential, 50 ohm a side
vlo_p lo_src_p 0 dc 0 sin(0 {a_lo} {f_lo})
vlo_n lo_src_n 0 dc 0 sin(0 {-a_lo} {f_lo})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* range control outputs holding the high range
rtap_h vdd tap_high 100
rtap_l tap_low 0 100

xdut rf_p rf_n lo_p lo_n tap_high tap_low if_p if_n enable vdd 0 mixer_top
cadc_p if_p 0 1p
cadc_n if_n 0 1p

* Gear's method, because the trapezoidal rule rings by about 0.4 uA in the instantaneous supply current
.options method=gear

.control
set num_threads=1
save i(vsupply) i(v.xdut.vsense_lo) i(v.xdut.xif.xpath.vsense_core) i(v.xdut.xif.xpath.vsense_follow) i(v.xdut.xif.xpath.vsense_bias)
tran 5p $&t_stop 0 5p

* average each supply current over the last whole LO periods
let t_from = t_stop - periods/f_lo
meas tran total avg i(vsupply) from=$&t_from to=$&t_stop
meas tran lo_buffer avg i(v.xdut.vsense_lo) from=$&t_from to=$&t_stop
meas tran core avg i(v.xdut.xif.xpath.vsense_core) from=$&t_from to=$&t_stop
meas tran followers avg i(v.xdut.xif.xpath.vsense_follow) from=$&t_from to=$&t_stop
meas tran bias avg i(v.xdut.xif.xpath.vsense_bias) from=$&t_from to=$&t_stop
let off_total = -1e6*total
let off_lo = 1e6*lo_buffer
let off_core = 1e6*core
let off_follow = 1e6*followers
let off_bias = 1e6*bias
echo "off_current_ua = $&off_total"
echo "off_lo_buffer_ua = $&off_lo"
echo "off_core_ua = $&off_core"
echo "off_followers_ua = $&off_follow"
echo "off_bias_ua = $&off_bias"
.endc
.end
