# Power-down

The enable pin (active high, CMOS, asynchronous) turns the mixer off while the LO keeps running. With enable low every block rests at a rail and carries only leakage:

| Block | Off state |
|---|---|
| bias | pbias, pflat and the gm reference's loop node y pulled to vdd, vbeta, vb_rf and dref pulled to vss, the start-up pull-up turned off at its gate and its injector held off, so the beta multiplier, the gm reference, the replica loop and the follower currents are all at zero |
| mixer_core | no gate bias (vb_rf at vss) and the bleeders off (vb_bleed at vdd), so the ladders rest at vdd |
| followers, vcm | no tail current, vcm pulled to vdd, so both ends of each coupling capacitor rest at vdd |
| lo_buffer | stage 1 of each chain cut from both rails by a header and a foot, and its gate clamped to vss through about 100 ohm, a sixth of the coupling capacitor's impedance, so every later stage rests at a rail with the 0 dBm LO still applied |
| range_ctrl | keeps its range, and raises settling at once |

The range control runs from its own supply, so its clock does not count in the off current.

## Operation

1. Pull enable low. settling rises without a clock, and the bias current falls below 1 uA within 0.5 us at ss_cold. The LO may keep running.
2. Raise enable. The start-up injector restarts the bias from its zero-current state, and the LO buffer runs again within a few LO periods.
3. Wait for settling to fall. The range control synchronises the rise of enable and then holds settling for 160 clock cycles (3.2 us at 50 MHz), which covers the wake-up at every corner with margin. The range selected before enable fell is still in force. A reset during those 160 cycles ends them, and settling can then fall before the mixer is awake, so release rst_n before you raise enable, and at power-up hold enable low until rst_n is released.

A low pulse on enable shorter than a clock cycle is never missed, because enable clears its synchroniser directly. Enable low during a range change keeps one tap on, and enable low during reset is counted from the reset's release. The logic testbench (`make logic`) checks each of these cases.

## Figures

The figures below come from the clean-clone CI run of commit b4401b3 (`bash .ci/run`), with mixer_core and lo_buffer extracted from their layouts and the other cells from their schematics. The off current is averaged over the last 24 LO periods of a 20 ns transient with enable low and the 0 dBm LO applied (benches/off.sp). An operating point is not used, because it would leave the LO buffer's clamp untested.

| Corner | Off current, whole mixer | LO buffer | Bias | Followers | Core |
|---|---|---|---|---|---|
| tt | 0.005 uA | 0.005 uA | 0.0001 uA | 0.0002 uA | 0.0001 uA |
| ss_cold | 0.0006 uA | 0.0003 uA | 0.0001 uA | 0.0001 uA | 0.0000 uA |
| ff_hot | 1.81 uA | 1.81 uA | 0.001 uA | 0.001 uA | 0.0005 uA |

At ff_hot almost all of the off current is the leakage of the LO buffer's pfets that rest off with the whole supply across them.

The wake-up time is split into two runs (benches/wake.sp), because one run from enable to a settled IF takes several microseconds of LO switching. The bias wakes without the LO, and each of vb_rf, vb_bleed, vcm and the tail current of a follower is awake at its last entry into a band of 1 % around its enabled operating point. The LO buffer wakes with the LO running, and it is awake at the end of the last LO period in which the quad gates' differential voltage averages more than 4 % of the supply or either gate line misses 20 % or 80 % of the supply. The chain then runs from the enabled operating point with the ladders and the follower inputs at vdd, which is their off state, and it is awake at the end of the first 100 ns window after which every window is within 0.5 dB of the last one's gain. The wake-up time is the later of the bias and the LO buffer, plus the chain.

| Corner | Bias | LO buffer | Chain | Wake-up (wake_up row, at most 5 us) |
|---|---|---|---|---|
| tt | 1.42 us | 3.3 ns | 0.10 us | 1.52 us |
| ss_cold | 2.12 us | 4.1 ns | 0.12 us | 2.24 us |
| ff_hot | 0.87 us | 3.3 ns | 0.10 us | 0.97 us |

The slowest output of the bias is vb_bleed at ss_cold and ff_hot, the replica loop that follows the gm reference, and vcm at tt.

One whole wake-up run at each corner (`make wake-whole`, benches/wake_whole.sp) starts in the off state with the LO and the -40 dBm tone applied, raises enable at 20 ns and runs 4 us. Its IF is awake by the same 0.5 dB rule as the chain part above. The split figures of the wake_up row bound the whole run from above at every corner, because the bias part waits for a 1 % band that the IF does not need. The runs at tt and ff_hot were made on the fourth release's circuits, before the LO buffer was repaired and drawn, and are compared with the split figures of that time. The run at ss_cold was made again on 2026-12-26 on the present circuits, with the drawn LO buffer and the rebuilt beta multiplier (`signoff sim benches/wake_whole.toml wake_whole --corner ss_cold`), and is compared with the split figure of the CI run of b4401b3.

| Corner | Whole run, enable rise to a settled IF | Split figure of the same circuits (wake_up row) | Settled gain of the whole run |
|---|---|---|---|
| tt | 1.26 us | 1.52 us | 15.80 dB |
| ss_cold | 2.14 us | 2.24 us | 16.69 dB |
| ff_hot | 0.78 us | 0.99 us | 14.42 dB |

The fourth release's whole runs took 1078, 954 and 1118 s of one thread each, against 99 to 112 s for the split bench, and the new run at ss_cold took 964 s.

## Planted fault

tests/faults/bias_off_switch_missing.patch leaves out the gm reference's pull-up on y. The node then holds its voltage on its 12 pF capacitor, and xpo keeps driving the vb_rf diode. The sign-off applies the patch to a copy and requires the off_current row to fail.
