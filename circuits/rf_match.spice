* RF L-match

.subckt rf_match_side port gate vb_rf vss
* coil, 5.7 nH with its series loss for a Q of 8 at 2.44 GHz
lcoil port coil_mid 5.7n
rcoil coil_mid coil_end 10.9
* DC block, 8 pF: 8 ohm at 2.44 GHz, keeps the grounded port off vb_rf
xblock coil_end gate sky130_fd_pr__cap_mim_m3_1 w=63 l=63
* trim, tunes the gate node with the gate capacitance
xtrim gate vss sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
* R_p, one unit of the drawable 5.73 um width: 200 ohm sets the real part that the match transforms to 50 ohm
* l = 2.25 um gives 200.2 ohm at tt, 222.1 ohm at ss_cold and 176.3 ohm at ff_hot (op runs of the unit alone).
xrp gate vb_rf vss sky130_fd_pr__res_high_po_5p73 l=2.25
.ends rf_match_side

.subckt rf_match rf_p rf_n g_p g_n vb_rf vss
xside_p rf_p g_p vb_rf vss rf_match_side
xside_n rf_n g_n vb_rf vss rf_match_side
.ends rf_match
