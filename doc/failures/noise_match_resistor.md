# Noise estimate lost its match term

The first clean-clone CI run of the fourth release printed no noise figure at any corner. The stretch row noise_figure was reported as not measured, with ngspice stopping on an invalid right-hand side in the sum of the match's noise (`onoise_r.xphase_a.xmatch.xside_p.xrp.rbody` not found).

## Cause

R_p in circuits/rf_match.spice moved from a 5 um res_high_po to one sky130_fd_pr__res_high_po_5p73 unit, which the kit's generator can draw. That device is a subcircuit around a res_high_po instance x0, so its noise sources are named `xrp.x0.rbody` and `xrp.x0.rhead`. The bench still summed `xrp.rbody` and `xrp.rhead`.

## Fix

benches/noise.sp sums `xrp.x0.rbody` and `xrp.x0.rhead`, as it already did for the ladder's units. A stretch row without a figure is only a note in the sign-off, so the run stayed green; the noise figure is now printed again at every corner.
