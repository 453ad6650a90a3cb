# Crossings

The specification's corners pair the MOS corner with the opposite trend of R and C (ss_cold has high R and C, ff_hot low). The crossings below pair them the other way and add a low supply at ff, so that a gain which follows gm alone, or R alone, shows up. All figures come from the schematic of every cell (crossings/crossings.toml has no layout key), in ngspice 45 with the kit's models.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ff_hot_high | ff | 1.98 V | 85 C | high |
| ss_hot_high | ss | 1.62 V | 85 C | high |

## How they were made

`make crossings` runs scripts/crossings.sh, which runs `signoff sim crossings/crossings.toml BENCH` for the benches s11, ifbw, stability, startup, compress and chain, and writes one table of every figure that the benches print. Each bench runs its four crossings side by side, one ngspice thread each.

- Before: the landed first release (commit 77ab8c2, bias from the beta multiplier), run with this commit's crossings/crossings.toml and scripts/crossings.sh copied into its build folder, because that commit has neither. Its stability bench prints only the followers' margins and its startup bench only the reference current, so the bias loops have no before figures. Its chain measures the high range inside the settling window and uses the trapezoidal method.
- After: this commit, with the gm reference loop of circuits/gm_ref.spice, run by `make crossings` (scripts/crossings.sh, the chain in a second call with `CROSSINGS_BENCHES=chain`).

Both were run on 2026-12-25.

## Summary

| Figure | Limit | Run | ss_cold_low | ff_hot_low_supply | ff_hot_high | ss_hot_high |
|---|---|---|---|---|---|---|
| chain.gain_high_db | at least 12 dB | before | 12.98 | 13.87 | 19.63 | 17.62 |
| | | after | 14.93 | 14.24 | 17.25 | 17.14 |
| chain.range_step_db | 11.5 to 12.5 dB | before | 11.86 | 11.83 | 11.76 | 11.93 |
| | | after | 11.84 | 11.82 | 11.81 | 11.92 |
| ifbw.gain_10mhz_db (quad frozen) | none | before | 14.01 | 14.52 | 18.05 | 16.31 |
| | | after | 15.89 | 14.86 | 15.92 | 15.86 |
| ifbw.bw_high_mhz | at least 30 MHz | before | 192.6 | 161.8 | 101.3 | 100.6 |
| | | after | 193.0 | 162.1 | 100.0 | 100.4 |
| s11.s11_db | at most -6 dB | before | -19.88 | -21.65 | -17.95 | -19.47 |
| | | after | -20.24 | -21.77 | -18.94 | -19.62 |
| compress.compression_low_db (own row) | at most 1 dB | before | 0.47 | 0.60 | 1.78 | 0.72 |
| | | after | 1.22 | 0.67 | 1.04 | 0.56 |
| chain.power_mw (limit at tt only) | at most 16 mW at tt | before | 7.16 | 9.38 | 14.47 | 7.54 |
| | | after | 9.09 | 11.12 | 12.56 | 8.13 |
| stability.pm_pos_deg, pm_neg_deg | at least 50 deg | before | 72.8 | 69.3 | 75.1 | 73.6 |
| | | after | 72.8 | 69.3 | 75.1 | 73.6 |
| stability.pm_bias_deg | at least 50 deg | after | 72.2 | 72.0 | 55.3 | 66.1 |
| stability.pm_vcm_deg | at least 50 deg | after | 102.3 | 109.9 | 109.5 | 106.7 |
| startup.settle_us | at most 5 us | before (reference only) | 0.065 | 0 | 0 | 0.065 |
| | | after (latest bias output) | 1.24 | 0.80 | 1.02 | 1.47 |

The high-range gain spread over the crossings falls from 6.65 dB (12.98 to 19.63) to 3.01 dB (14.24 to 17.25), and with the quad frozen from 4.04 dB to 1.06 dB. The rest of the chain's spread lies outside the frozen-quad path, in the match and the quad's switching: the chain reads 1.3 dB above the frozen-quad figure at the two high-R crossings and 0.6 to 1.0 dB below it at the two low-R crossings. No run has yet separated the match's share from the quad's. Every block works at every crossing, and every specification row met here at the locked corners is met at the crossings too.

One case missed after the repair and stays open: low-range compression at ss_cold_low reads 1.22 dB and at ff_hot_high 1.04 dB, against the project's own row of at most 1 dB. It is listed in signoff/pending under mixer:spec:low_range_compression, with the three attempts in doc/failures/compression.md, compression_gm_reference.md and compression_quad_current.md.

The chain at ss_hot_high stopped with a time step too small at 1.511 us under the trapezoidal method once the gm reference was in. benches/chain.sp now uses Gear integration; at tt the gain changed by less than 0.01 dB between the two methods (doc/failures/chain.md). That case is kept in CI as the project's own rows in signoff/crossing.toml (the chain's IF frequency, high-range gain and range step at this crossing, on the extracted core).

## Beta multiplier on long units

After the beta multiplier was rebuilt from 2/2 um units (doc/failures/bias_mismatch.md), the bias block's shortest benches were run again at the four crossings on 2026-12-26, on the schematic of every cell, by `CROSSINGS_BENCHES="ifbw stability startup" bash scripts/crossings.sh`, once on the commit before the repair and once after it. The frozen quad's high-range gain over 100 fixed-seed mismatch samples at each crossing comes from `signoff sim crossings/crossings.toml gain_ac` on the same two commits.

| Figure | Limit | Bias | ss_cold_low | ff_hot_low_supply | ff_hot_high | ss_hot_high |
|---|---|---|---|---|---|---|
| ifbw.gain_10mhz_db (quad frozen) | none | before | 15.59 | 14.68 | 15.78 | 15.67 |
| | | after | 15.66 | 14.72 | 15.82 | 15.67 |
| ifbw.bw_high_mhz | at least 30 MHz | before | 204.9 | 173.3 | 98.4 | 102.4 |
| | | after | 204.8 | 174.2 | 97.9 | 102.5 |
| stability.pm_bias_deg | at least 50 deg | before | 72.2 | 72.0 | 55.3 | 66.1 |
| | | after | 67.6 | 68.5 | 62.5 | 64.9 |
| startup.settle_us | at most 5 us | before | 1.25 | 0.80 | 1.03 | 1.46 |
| | | after | 1.01 | 0.71 | 1.16 | 1.43 |
| gain_ac.gain_high_db, worst of 100 samples | at least 12 dB | before | 11.21 | 13.54 | 14.80 | 13.85 |
| | | after | 14.10 | 14.01 | 14.66 | 14.41 |

Before the repair one sample (30) fell below 12 dB at ss_cold_low. The chain, compression and S11 were not rerun at the crossings after the repair.

## Before: every figure

| Figure | ss_cold_low | ff_hot_low_supply | ff_hot_high | ss_hot_high |
|---|---|---|---|---|
| s11.s11_db | -19.88 | -21.65 | -17.95 | -19.47 |
| ifbw.reference | 14.01 | 14.52 | 18.05 | 16.31 |
| ifbw.corner | 1.926e+08 | 1.618e+08 | 1.013e+08 | 1.006e+08 |
| ifbw.gain_10mhz_db | 14.01 | 14.52 | 18.05 | 16.31 |
| ifbw.bw_high_mhz | 192.6 | 161.8 | 101.3 | 100.6 |
| stability.pm_fu | 2.023e+08 | 1.345e+08 | 1.001e+08 | 1.001e+08 |
| stability.pm_ph | -107.2 | -110.7 | -104.9 | -106.4 |
| stability.unity_pos_mhz | 202.3 | 134.5 | 100.1 | 100.1 |
| stability.unity_neg_mhz | 202.3 | 134.5 | 100.1 | 100.1 |
| stability.pm_pos_deg | 72.82 | 69.28 | 75.09 | 73.63 |
| stability.pm_neg_deg | 72.82 | 69.28 | 75.09 | 73.63 |
| startup.settle_us | 0.065 | 0 | 0 | 0.065 |
| compress.gain_low_weak_db | 1.119 | 2.038 | 7.863 | 5.7 |
| compress.gain_low_strong_db | 0.6466 | 1.436 | 6.086 | 4.98 |
| compress.compression_low_db | 0.4726 | 0.6017 | 1.777 | 0.72 |

| Figure | ss_cold_low | ff_hot_low_supply | ff_hot_high | ss_hot_high |
|---|---|---|---|---|
| chain.gate_offset_mv | -1.11e-13 | 1.11e-13 | 0 | -2.22e-13 |
| chain.t_first | 8.805e-07 | 8.034e-07 | 8.172e-07 | 8.948e-07 |
| chain.t_second | 9.803e-07 | 9.032e-07 | 9.174e-07 | 9.946e-07 |
| chain.t_third | 1.08e-06 | 1.003e-06 | 1.017e-06 | 1.094e-06 |
| chain.if_freq_mhz | 10.01 | 10.02 | 9.989 | 10.02 |
| chain.power_mw | 7.163 | 9.379 | 14.47 | 7.543 |
| chain.n0_drop_high_v | 0.2762 | 0.2127 | 0.2043 | 0.2357 |
| chain.n0_drop_low_v | 0.06936 | 0.05395 | 0.05228 | 0.05936 |
| chain.quad_vds_high_v | 0.6695 | 0.6275 | 0.6294 | 0.6593 |
| chain.quad_vds_low_v | 0.768 | 0.6891 | 0.6862 | 0.7324 |
| chain.cs_min_high_v | 0.438 | 0.6274 | 1.029 | 0.5813 |
| chain.cs_min_low_v | 0.4418 | 0.6304 | 1.031 | 0.5838 |
| chain.cm_drift_high_mv | 0.518 | 0.624 | 3.587 | 4.069 |
| chain.cm_drift_low_mv | 1.7 | 1.999 | 6.029 | 6.994 |
| chain.tap_low_in_high_v | 0 | 0 | 0 | 0 |
| chain.tap_high_in_low_v | 0 | 0 | 0 | 0 |
| chain.gain_high_db | 12.98 | 13.87 | 19.63 | 17.62 |
| chain.gain_low_db | 1.115 | 2.033 | 7.863 | 5.689 |
| chain.range_step_db | 11.86 | 11.83 | 11.76 | 11.93 |

## After: every figure

| Figure | ss_cold_low | ff_hot_low_supply | ff_hot_high | ss_hot_high |
|---|---|---|---|---|
| s11.s11_db | -20.24 | -21.77 | -18.94 | -19.62 |
| ifbw.reference | 15.89 | 14.86 | 15.92 | 15.86 |
| ifbw.corner | 1.93e+08 | 1.621e+08 | 1e+08 | 1.004e+08 |
| ifbw.gain_10mhz_db | 15.89 | 14.86 | 15.92 | 15.86 |
| ifbw.bw_high_mhz | 193 | 162.1 | 100 | 100.4 |
| stability.pm_fu | 2.023e+08 | 1.345e+08 | 1.001e+08 | 1.001e+08 |
| stability.pm_ph | -107.2 | -110.7 | -104.9 | -106.4 |
| stability.unity_pos_mhz | 202.3 | 134.5 | 100.1 | 100.1 |
| stability.unity_neg_mhz | 202.3 | 134.5 | 100.1 | 100.1 |
| stability.pm_pos_deg | 72.82 | 69.28 | 75.09 | 73.63 |
| stability.pm_neg_deg | 72.82 | 69.28 | 75.09 | 73.63 |
| stability.dc_beta_db | -4.766 | -6.047 | -7.064 | -5.721 |
| stability.unity_beta_mhz | 0 | 0 | 0 | 0 |
| stability.pm_beta_deg | 180 | 180 | 180 | 180 |
| stability.dc_gm_db | 13.5 | 9.657 | 20.79 | 18.95 |
| stability.unity_gm_mhz | 6.852 | 6.472 | 6.852 | 5.786 |
| stability.pm_gm_deg | 81.86 | 90.95 | 55.26 | 66.06 |
| stability.dc_dref_db | 53.24 | 49.81 | 51.81 | 51.19 |
| stability.unity_dref_mhz | 15.46 | 13.66 | 12.9 | 9.08 |
| stability.pm_dref_deg | 72.15 | 71.96 | 67.46 | 74.36 |
| stability.dc_bleed_db | 21.63 | 18.06 | 40.67 | 35.75 |
| stability.unity_bleed_mhz | 16.24 | 13.82 | 11.22 | 10.49 |
| stability.pm_bleed_deg | 93.38 | 95.41 | 89.16 | 89.31 |
| stability.dc_vcm_db | 21.28 | 16.18 | 16.65 | 21.21 |
| stability.unity_vcm_mhz | 946.9 | 597.1 | 491.1 | 488.8 |
| stability.pm_vcm_deg | 102.3 | 109.9 | 109.5 | 106.7 |
| stability.pm_bias_deg | 72.15 | 71.96 | 55.26 | 66.06 |
| startup.settle_ref_us | 0 | 0 | 0 | 0 |
| startup.settle_ib_p_us | 0.8778 | 0.3494 | 0.3872 | 0.8056 |
| startup.settle_ib_n_us | 0.8778 | 0.3494 | 0.3872 | 0.8056 |
| startup.settle_quad_p_us | 1.238 | 0.7994 | 1.017 | 1.466 |
| startup.settle_quad_n_us | 1.238 | 0.7994 | 1.017 | 1.466 |
| startup.settle_vb_rf_us | 0.06431 | 0 | 0 | 0.007067 |
| startup.settle_vb_bleed_us | 1.238 | 0.7994 | 0.9972 | 1.456 |
| startup.settle_vcm_us | 0.9578 | 0.5194 | 0.8072 | 1.086 |
| startup.settle_us | 1.238 | 0.7994 | 1.017 | 1.466 |
| compress.gain_low_weak_db | 3.097 | 2.423 | 5.46 | 5.226 |
| compress.gain_low_strong_db | 1.882 | 1.754 | 4.423 | 4.661 |
| compress.compression_low_db | 1.215 | 0.6683 | 1.038 | 0.5649 |

| Figure | ss_cold_low | ff_hot_low_supply | ff_hot_high | ss_hot_high |
|---|---|---|---|---|
| chain.gate_offset_mv | -1.11e-13 | 2.22e-13 | 0 | -2.22e-13 |
| chain.t_first | 1.38e-06 | 1.403e-06 | 1.419e-06 | 1.395e-06 |
| chain.t_second | 1.48e-06 | 1.503e-06 | 1.519e-06 | 1.495e-06 |
| chain.t_third | 1.58e-06 | 1.603e-06 | 1.619e-06 | 1.595e-06 |
| chain.if_freq_mhz | 10 | 10 | 10 | 9.997 |
| chain.power_mw | 9.088 | 11.12 | 12.56 | 8.125 |
| chain.n0_drop_high_v | 0.2825 | 0.217 | 0.2004 | 0.2351 |
| chain.n0_drop_low_v | 0.07101 | 0.05506 | 0.05079 | 0.05905 |
| chain.quad_vds_high_v | 0.6631 | 0.6258 | 0.6322 | 0.6598 |
| chain.quad_vds_low_v | 0.765 | 0.6886 | 0.6883 | 0.7328 |
| chain.cs_min_high_v | 0.4332 | 0.6232 | 1.025 | 0.5823 |
| chain.cs_min_low_v | 0.437 | 0.6261 | 1.029 | 0.5852 |
| chain.cm_drift_high_mv | 0.016 | 0.061 | 0.901 | 0.944 |
| chain.cm_drift_low_mv | 0.074 | 0.103 | 1.022 | 1.193 |
| chain.tap_low_in_high_v | 0 | 0 | 0 | 0 |
| chain.tap_high_in_low_v | 0 | 0 | 0 | 0 |
| chain.if_offset_mv | -0.0008436 | -0.002012 | -0.007438 | -0.01126 |
| chain.settling_in_high_v | 0 | 0 | 0 | 0 |
| chain.settling_in_low_v | 0 | 0 | 0 | 0 |
| chain.gain_high_db | 14.93 | 14.24 | 17.25 | 17.14 |
| chain.gain_low_db | 3.096 | 2.414 | 5.443 | 5.218 |
| chain.range_step_db | 11.84 | 11.82 | 11.81 | 11.92 |

## After the follower change of the third release

The follower's input pair and Miller capacitor and the bias block's vcm replicas changed after the runs above (doc/design_review.rst, R4.2), so the stability, startup and ifbw benches were run again at the four crossings (`CROSSINGS_BENCHES="stability startup ifbw" bash scripts/crossings.sh`, 2026-12-25, schematic). Every row holds. The followers' phase margin reads 67.5 to 77.0 deg, the bias loops' worst 55.3 deg (ff, 1.98 V, 85 C, high R and C), start-up settles within 1.47 us, and the IF bandwidth is at least 98 MHz. The chain and compress benches were not run again at the crossings.
