# Sign-off cost

The sign-off keeps every row, limit, sample count and corner of the third release. Its cost was cut in three ways, and each changed bench was compared with its old form before it was kept.

- The step, supply and compression benches and the model bench's chain start each run from the state that the LO sets up. A 20 ns run with the LO alone finds the ladder's level, which then sets the coupling capacitors through an .ic, so that only the tone's or ripple's own start remains. The IF is then read over two IF periods from 30 ns (the supply bench from 100 ns, below) with the 1, 2, 1 weighting of benches/lib/measure.inc (measure 6), which cancels the remaining slow decay. The old forms ran 0.25 to 0.6 us from the operating point before a one-period window. The supply bench also drops its second run without ripple, whose difference the weighting makes unnecessary.
- The model's evaluation loop waits for an input to move while the RF is zero and its filters are at rest, which cut the range control's testbench from about 220 to 10 s. Its checks and its IF step read as before, and so did every figure of the model bench at tt.
- Each deck takes the largest maximum time step tried at which its figures moved by less than 0.02 dB (0.2 dB for the supply rejection) against 5 ps at tt and at ss_cold.
- The wake-up row, new in this release, is split into a block bench and a chain run from an .ic (doc/power_down.md).

The chain bench keeps its length, because its windows follow the range control's two 32-cycle counts after reset and after the range change. The crossing run is the same bench at ss, 1.62 V, 85 C with high R and C.

## Maximum time step

Each figure below comes from one `signoff sim` run of the bench named, at the nominal circuit (no mismatch) or at the mismatch samples named, with mixer_core extracted and the other cells from their schematics. The supply bench's one-run form was run after the LO buffer's power-down landed and every other line before it, on the same circuit for each pair. The supply bench was first cut with two runs, with and without ripple, and then to one run.

| Bench | Figure | Corner | 5 ps | Kept step | Kept step reads | Larger step tried |
|---|---|---|---|---|---|---|
| step (benches/model/chain.sp) | chain_gain_high_db | tt | 15.8205 | 7 ps | 15.815 | 10 ps moved it by 0.021 dB |
| | chain_gain_high_db | ss_cold | 16.8164 | 7 ps | 16.8039 | 10 ps moved it by 0.045 dB |
| | chain_gain_low_db | tt | 3.9731 | 7 ps | 3.9678 | |
| | chain_gain_low_db | ss_cold | 5.0181 | 7 ps | 5.0050 | |
| compress | gain_low_weak_db | tt | 3.9779 | 8 ps | 3.9855 | 10 ps: 3.9925 |
| | gain_low_strong_db | tt | 3.4583 | 8 ps | 3.4644 | 10 ps: 3.4690 |
| | gain_low_weak_db | ss_cold | 5.0287 | 8 ps | 5.0334 | 10 ps: 5.0376 |
| | gain_low_strong_db | ss_cold | 3.9169 | 8 ps | 3.9282 | 10 ps: 3.9385, 0.022 dB off |
| supply, two runs | psrr_db, samples 1 and 2 | tt | 52.852, 55.576 | 10 ps | 52.836, 55.544 | 20 ps: 51.737, 57.541 |
| | psrr_db | ss_cold | 53.18 | 10 ps | 53.27 | |
| supply, one run, window from 30 ns | psrr_db, samples 1 and 2 | tt | 53.325, 55.148 | 10 ps | 53.315, 55.112 | |
| | psrr_db | ss_cold | 52.605 | 10 ps | 52.711 | |
| chain | gain_high_db | tt | 15.8132 | 7 ps | 15.8030 | |
| | gain_low_db | tt | 3.9658 | 7 ps | 3.9554 | |
| | gain_high_db | ss_cold | 16.8135 | 7 ps | 16.8076 | |
| | gain_low_db | ss_cold | 5.0161 | 7 ps | 5.0099 | |

On the step bench 7 ps cut the run from 185 to 141 s at tt, and on the compression bench 8 ps cut it from 197 to 143 s. On the chain bench 7 ps saved only 2 to 4 % (872 against 859 s at tt, 733 against 706 s at ss_cold), because that run takes more steps than the maximum step alone sets. The wake bench's chain part takes 10 ps, because its 0.5 dB band compares the gain with the same run's last window.

## Old and new forms

Each changed bench was run in its old form (the third release's deck) and its new form on the same circuit at tt.

| Bench | Figure | Old form | New form | Difference | Allowed |
|---|---|---|---|---|---|
| step | chain_gain_high_db | 15.822 | 15.815 | -0.007 | 0.02 |
| step | chain_gain_low_db | 3.9756 | 3.9678 | -0.008 | 0.02 |
| step | range_step_db | 11.846 | 11.848 | +0.002 | 0.02 |
| compress | gain_low_weak_db | 3.9785 | 3.9827 | +0.004 | 0.02 |
| compress | gain_low_strong_db | 3.4580 | 3.4618 | +0.004 | 0.02 |
| compress | compression_low_db | 0.5206 | 0.5209 | +0.0003 | 0.02 |
| supply | psrr_db, worst of 10 samples (sample 4) | 50.40 | 50.42 | +0.02 | 0.2 |

The step pair ran before the LO buffer's power-down landed, and the compression and supply pairs after it. The old step deck ran 448 s and the new one 141 s. The old compression deck ran 402 s and the new one 122 s. The old supply deck ran about 290 s a sample and the new one about 70 s.

The supply rejection was compared on every mismatch sample, because a window from 30 ns, which held within 0.01 dB on samples 1 and 2, moved samples 4 and 9 by 0.20 and 0.23 dB. The kept form reads from 100 ns. All three are one-run forms at 10 ps, after the LO buffer's power-down landed, and the old form is the third release's deck (two runs of 350 ns at 5 ps).

| Sample | Old form | From 100 ns (kept) | Difference | From 30 ns | Difference |
|---|---|---|---|---|---|
| 1 | 53.25 | 53.24 | -0.01 | 53.32 | +0.07 |
| 2 | 55.14 | 55.09 | -0.04 | 55.11 | -0.02 |
| 3 | 52.01 | 52.07 | +0.06 | 52.05 | +0.04 |
| 4 | 50.40 | 50.42 | +0.02 | 50.59 | +0.20 |
| 5 | 57.57 | 57.61 | +0.04 | 57.54 | -0.03 |
| 6 | 53.00 | 53.01 | +0.00 | 53.05 | +0.05 |
| 7 | 55.72 | 55.78 | +0.06 | 55.72 | -0.00 |
| 8 | 58.12 | 58.04 | -0.09 | 58.25 | +0.13 |
| 9 | 55.35 | 55.35 | -0.01 | 55.59 | +0.23 |
| 10 | 52.16 | 52.14 | -0.02 | 52.20 | +0.03 |

## Range step over mismatch

The range step over mismatch is a resistor ratio, so it was also taken from the frozen quad's AC. benches/step_ac.sp drives the RF port of the chain without its LO buffer at 10 MHz, holds the quad's gates at each of its two states through 55 ohm sources, and takes half the difference of the two states' IF in each tap state. One deck runs each sample. `make step-ac` runs it on the same 10 fixed-seed samples as range_step_mismatch.

The table sets the two transients and the AC side by side on each sample: the third release's step deck (1.22 us from the operating point at 5 ps, run once on the 10 samples as `signoff sim` of that deck), the new step deck of range_step_mismatch (the first clean-clone CI run of this release), and the AC (`make step-ac`). All three ran on the same circuit, after the LO buffer's power-down landed.

| Sample | Old transient (dB) | New transient (dB) | New against old | AC (dB) | AC against new transient |
|---|---|---|---|---|---|
| 1 | 11.875 | 11.874 | -0.000 | 11.964 | +0.090 |
| 2 | 11.845 | 11.843 | -0.002 | 11.927 | +0.083 |
| 3 | 11.849 | 11.848 | -0.001 | 11.934 | +0.085 |
| 4 | 11.905 | 11.903 | -0.003 | 11.984 | +0.082 |
| 5 | 11.905 | 11.906 | +0.001 | 11.990 | +0.084 |
| 6 | 11.848 | 11.843 | -0.004 | 11.938 | +0.094 |
| 7 | 11.862 | 11.865 | +0.003 | 11.961 | +0.095 |
| 8 | 11.868 | 11.868 | -0.000 | 11.955 | +0.087 |
| 9 | 11.782 | 11.786 | +0.004 | 11.876 | +0.090 |
| 10 | 11.922 | 11.920 | -0.002 | 12.011 | +0.091 |

The AC reads 0.08 to 0.10 dB above the transient on every sample, more than the 0.02 dB allowed, so range_step_mismatch keeps the transient, in its new form from the LO-running state, which agrees with the old one within 0.004 dB on every sample. Because the offset is nearly the same on every sample, the AC follows the mismatch itself closely. It stays outside CI as `make step-ac`.

## Thread time of each job

The thread time of a job is the time from the first to the last file of its run folder, read by scripts/job_times.sh from build/signoff after `make test`; each job runs on one thread. The third release's column is the clean-clone CI run of 7b64976 from which this release's cost cut started. This release's column is its clean-clone CI run on 7dd8e90 (`bash .ci/run`, 8 cores, with nothing else running, 2026-12-25 from 16:21 UTC).

The two runs were made on different hosts. The host of this release's run runs the same deck about twice as long as the earlier one (doc/failures/chain_time_out.md): the chain at tt took 859 s there (`signoff sim`) and 1588 s here (ngspice alone). With eight or more jobs at once it runs slower still, because the jobs share the host's memory and its 8 MiB cache; in this run the chain at tt took 2393 s. The columns therefore show where the time goes, not the cut; the cut is in the same-host comparisons of the tables above and below.

| Job | Runs | Third release, s each | This release, s each | This release, s in all |
|---|---|---|---|---|
| chain (mixer) | 3 | 800 to 960 | 2084 to 2565 | 7042 |
| step | 10 | 455 to 509 | 352 to 392 | 3739 |
| model | 3 | 606 to 611 | 826 to 835 | 2488 |
| chain (crossing) | 1 | 777 | 2031 | 2031 |
| supply | 10 | 274 to 306 | 181 to 211 | 1930 |
| compress | 3 | 387 to 395 | 301 to 353 | 995 |
| wake | 3 | new | 186 to 212 | 608 |
| noise | 3 | under 30 | 63 to 79 | 212 |
| flow | 1 | 89 | 170 | 170 |
| startup | 6 | under 30 | 7 to 41 | 137 |
| stability | 3 | under 30 | 30 to 43 | 105 |
| off | 3 | new | 21 to 26 | 70 |
| no_startup (fault) | 1 | under 30 | 70 | 70 |
| no_miller_cap (fault) | 1 | under 30 | 56 | 56 |
| bias_off_switch_missing (fault) | 1 | new | 50 | 50 |
| logic | 1 | 149 | 17 | 17 |
| every other job | | under 30 | | 50 |
| All jobs | | about 14700 s (245 thread-minutes) | | 19770 s (329.5 thread-minutes) |
| Wall time of `make test` | | 2095 s | | 2652 s |

On the earlier host, the first clean-clone CI run of this release (0833105, with the step, supply and compression benches from the LO-running state and every maximum step as kept, but before the model's wait and the supply bench's read from 100 ns) took 1195 s of wall time and 8014 s of thread time, 133.6 thread-minutes or 55 % of the third release's 245. Its slowest job was the chain at ff_hot, 978 s.

Same-host comparisons of the changed jobs:

| Job | Old form | New form | Host |
|---|---|---|---|
| step, one sample or nominal at tt | 448 s | 141 s | earlier |
| compress, tt | 402 s | 122 s | earlier |
| supply, one sample | about 290 s | about 70 s | earlier |
| chain, tt, maximum step 5 and 7 ps | 872 s | 859 s | earlier |
| logic (testbench and reset test) | about 220 s | about 10 s | earlier |

The aim of at most 20 minutes of wall time on 8 cores was met on the earlier host by the first CI run of this release (1195 s) and is not met on the slower host (2652 s). There the four chain runs alone take up to 2565 s, and the other jobs add up to 10697 s, 2674 s on each of the other four cores, so both halves would have to shrink. The chain is the longest single job, and it cannot be shortened without shortening the range control's counts that its windows follow. About a third of its time goes to the co-simulation: any event-driven XSPICE instance makes ngspice 45 take about 1.3 times the steps and reject one in four (doc/failures/chain_time_out.md). A deck that replayed the range control's outputs, from a run of the same RTL with the same stimulus, would save that third, but it would no longer show the logic acting in the run, so the chain keeps the co-simulation. The aim stays open for the next release on this host.

## Fifth release on one host

Both runs below were made on the same host, an AMD EPYC of family 25 with 8 cores (lscpu's model name is "AMD EPYC"), from a clean clone with an empty HOME. The fourth release's run is `bash .ci/run` on 0f071b8, pinned to 6 of the 8 cores (taskset -c 0-5) while other work used the remaining two; each job runs on one thread, so its thread time holds, and the wall time is that of 6 cores. This release's run is `bash .ci/run` on d3ef819, on all 8 cores with nothing else running. Thread times come from scripts/job_times.sh.

| Job | Runs | Fourth release, s each | This release, s each | Fourth release, s in all | This release, s in all |
|---|---|---|---|---|---|
| chain (mixer) | 3 | 665 to 879 | 845 to 1221 | 2342 | 3065 |
| step | 10 | 120 to 127 | 179 to 198 | 1230 | 1880 |
| model | 3 | 313 to 329 | 359 to 363 | 960 | 1081 |
| supply | 10 | 56 to 86 | 88 to 93 | 655 | 902 |
| chain (crossing) | 1 | 685 | 722 | 685 | 722 |
| compress | 3 | 101 to 113 | 155 to 163 | 323 | 479 |
| wake | 3 | 78 to 95 | 106 to 113 | 263 | 330 |
| lo_drive (mixer and lo_buffer) | 6 | new | 21 | | 126 |
| every other job | | | | 411 | 361 |
| All jobs | | | | 6869 s (114.5 thread-minutes) | 8946 s (149.1 thread-minutes) |
| Wall time of `make test` | | | | 1107 s on 6 cores | 1285 s on 8 cores |

The sign-off costs 30 % more thread time than the fourth release's. The new benches take little of it (126 s of lo_drive runs and a few seconds of the LO buffer's DRC, LVS and extraction). The rest is the drawn LO buffer in every whole-chain transient: its stage 1 is five times as wide, it has two more stages, and it is simulated extracted, with 106 devices and 689 fF of wiring in place of its schematic's 36 devices. Every bench that runs the LO (chain, step, supply, compress, wake, model) got 13 to 56 % slower. Before its header, foot and clamp were drawn in wider fingers the drawn buffer had 186 devices, and the first clean-clone CI run of this release (aa3cbc7) took 186.6 thread-minutes and 1600 s, with the chain at up to 1518 s.

The chain is still the longest job, at up to 1221 s here. The same deck took 2565 s on the slower family-23 host in the fourth release, against 879 s here, so this release's chain would take about 59 minutes there, and its time-out in signoff/mixer.toml and signoff/crossing.toml was raised from 60 to 90 minutes. No figure or limit depends on it. At the same ratio the whole `make test` would take about 433 thread-minutes there, inside the CI limit of two hours on 8 cores.

## Beta multiplier repair on one host

Both runs below are `bash .ci/run` on a clean clone with an empty HOME, on all 8 cores of an AMD EPYC of family 26 (lscpu's model name is "AMD EPYC") with nothing else running, one after the other on 2026-12-26: first b4401b3, with the rebuilt beta multiplier and the new row gain_high_mismatch_cold, from 10:11 UTC, then debeaa7, the fifth release as it landed, from 10:37 UTC. Thread times come from scripts/job_times.sh.

| Job | Runs | debeaa7, s each | b4401b3, s each | debeaa7, s in all | b4401b3, s in all |
|---|---|---|---|---|---|
| chain (mixer) | 3 | 732 to 1023 | 810 to 1150 | 2630 | 2883 |
| step | 10 | 131 to 194 | 125 to 180 | 1670 | 1537 |
| supply | 10 | 80 to 90 | 103 to 135 | 863 | 1178 |
| model | 3 | 316 to 329 | 331 to 342 | 964 | 1011 |
| chain (crossing) | 1 | 636 | 731 | 636 | 731 |
| compress | 3 | 133 to 154 | 136 to 150 | 427 | 434 |
| wake | 3 | 81 to 85 | 91 to 98 | 249 | 283 |
| gain_ac | 100 | | 1 to 2 | | 102 |
| noise | 3 | 16 to 25 | 28 to 39 | 65 | 105 |
| every other job | | | | 374 | 409 |
| All jobs | | | | 7878 s (131.3 thread-minutes) | 8673 s (144.6 thread-minutes) |
| Wall time of `make test` | | | | 1089 s | 1224 s |

The new row costs 102 s of thread time. The rest of the difference is not work that the repair added. ngspice's own counts (`rusage all` appended to a copy of each run's deck and run again) are the same within 0.05 % on both commits: 1263217 and 1262815 iterations with 280150 and 280142 time points for the chain at tt, 120053 and 120055 iterations with 30009 time points for supply sample 1, 122106 and 122044 iterations for step sample 1, and 155346 and 155314 iterations for wake at ss_cold. The host's own spread is larger than the change: the noise deck at tt, run alone three times on each commit in turn, took 14.5 to 33.7 s on debeaa7 and 19.0 to 38.9 s on b4401b3. So the two runs agree within the host's variation, and the repair's cost is the new row's 1.7 thread-minutes. A third clean-clone run on the same host, on b582fea (which changes only documents, a configuration outside CI and the model's default wake time), printed the same figures to the last digit and took 1429 s of wall time and 173.8 thread-minutes, so one run's time on this host is good to about 20 %.
