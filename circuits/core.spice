* Mixer core
.include transconductor.spice
.include quad.spice
.include ladder.spice

.subckt mixer_core g_p g_n lo_p lo_n tap_high tap_low n0_p n0_n vb_bleed vdd vss
xgm g_p g_n cs_p cs_n vb_bleed vdd vss transconductor
xquad cs_p cs_n lo_p lo_n out_p out_n vss quad
xlad out_p out_n tap_high tap_low n0_p n0_n vdd vss ladder
.ends mixer_core
