# LO buffer drive margin

Each chain of the LO buffer now has a stage 1 of five 4/10 um units, self-biased through 5.5 kohm (res_high_po_1p41, l = 21.5 um) behind a 15.9 um MIM capacitor, then three light 2/5 um inverters and a 4.5/14.4 um and 12/43 um pair into the quad gate line. Stage 1's header, foot and gate clamp grew with it (500 um at L = 0.18, 90 um and 40 um), and they still hold every later stage at a rail with out high while enable is low. Drawn and extracted, with its light pfets trimmed to 5.35 um and stage 5's pfet to 15.5 um, the buffer meets the drive margin at every corner with the LO 6 dB below, at and 6 dB above 0 dBm, and draws 6.28 mW at tt, over the 5.5 mW budget (The drawn buffer, below).

## Failure

At ss_cold (ss, 1.62 V, -40 C, high R and C) the first buffer's duty cycle read 57.8 % with the LO 2 dB low in the block deck, and 3 dB low the quad gate lines stopped switching. The nfet and pfet thresholds of stage 1 (0.79 V and 0.92 V at its bias point) add up to more than the supply, so stage 1 biased itself at 0.72 V with 4.7 uA and a gain of 0.1 dB at 2.43 GHz with the LO 6 dB low. Its light 2/5 um load then drove the 5.5/17.6 um stage at a fanout of 3.3 and lost more than half the swing. Because every later stage is DC-coupled with a DC gain near 20 and a gain near 1 at the LO frequency, a few millivolts between one stage's bias and the next stage's trip point outgrew the signal, and the chain latched with out high.

## How the figures were measured

Every figure comes from ngspice 45 through `signoff sim`, with every cell from its schematic.

| Deck | What it does |
|---|---|
| block deck | a scratch copy of mixer_top's LO part (the buffer, 30 fF a line and two 20 um quad switches a line with the drain at 1.45 V and the source at 0.9 V, the LO through 50 ohm a side), a 12 ns transient. Duty cycle and the slowest 10 to 90 % edge of each line over the last 8 LO periods, the LO-frequency amplitude of each node by DFT, and the buffer power. It was not committed. |
| lo_drive | benches/lo_drive.sp, `signoff sim signoff/mixer.toml lo_drive --corner CORNER --schematic`: the buffer into the quad and the LO lines, 7 ns at 6 dB high, 0 dBm and 6 dB low |
| off, wake | benches/off.sp and benches/wake.sp at every corner |
| step | benches/model/chain.sp with `--samples 0 --at a_lo=0.447,0.2236`: the high-range chain gain and the LO leaking out of the RF port |

## Remedies tried

The table compares each remedy at ss_cold in the block deck. The gain is the LO-frequency amplitude at stage 2's output over the LO pin with the LO 6 dB low, and its change from the first buffer is divided by the change of the tt power at 0 dBm. The margin is the lowest drive, in 1 dB steps from 0 dBm, at which the duty cycle stays within 50 +/- 2 % and the edges within 60 ps.

| Remedy | Duty at 0 dBm (%) | Edge at 0 dBm (ps) | Margin (dB) | Gain at 6 dB low (dB) | Power at tt (mW) | Gain per mW (dB/mW) |
|---|---|---|---|---|---|---|
| first buffer | 50.82 | 44.9 | -1 | -8.2 | 4.43 | |
| cross-coupled 1/2.5 um pair on stage 1, own 20 um header and 4 um foot | 48.69 | 45.8 | 0 | -11.4 | 4.68 | -13 |
| cross-coupled 0.5/1.25 um pair on stage 2, own header and foot | 50.50 | 45.1 | 0 | -12.7 | 4.54 | -41 |
| cross-coupled 1.5/5 um pair on stage 3, own header and foot | 50.81 | 45.1 | -1 | -8.2 | 4.80 | 0 |
| self-biased 2/5 um stage 2 (50 fF, 10 kohm, own header, foot and pfet clamp) | no switching | | none | -23.6 | 4.52 | -170 |
| self-biased 4/10 um stage 2 (100 fF, 10 kohm) ahead of two 2/5 um stages | 49.85 | 48.2 | -2 | -10.0 | 5.11 | -3 |
| one pair of 2/5 um gain stages | 49.43 | 43.8 | -3 | -1.4 | 4.97 | 13 |
| two pairs of 2/5 um gain stages | 49.47 | 43.8 | -3 | -1.4 | 5.49 | 6 |
| stage 1 twice as wide (8/20 um) | 51.06 | 43.7 | -1 | 1.3 | 4.69 | 37 |
| stage 1 three times as wide (12/30 um) | 51.06 | 43.7 | -2 | 4.7 | 4.92 | 26 |
| three times as wide, with one pair | 50.67 | 43.8 | -6 | 10.5 | 5.45 | 18 |
| four times as wide, with one pair and a 12/43 um output stage | 51.09 | 43.4 | -6 | 12.3 | 5.02 | 35 |
| five times as wide, with one pair and a 12/43 um output stage (kept) | 51.31 | 43.4 | -7 | 12.8 | 5.21 | 27 |

The cross-coupled pairs hold the chains complementary but add load and no gain where the signal is small, and they shifted the duty cycle at 6 dB high to 47.8 and 48.0 %. The self-biased second stage loses its gain to its own 10 kohm (its gm is near 0.1 mS at ss_cold) and to the resistor's capacitance. Once its output swings to the rails its duty cycle follows its bias over the supply, so with a wider stage 1 ahead of it the lines read 42 to 48 % at 0 dBm and 6 dB high. A 30 kohm res_high_po_0p35 with a three-unit stage 1 held 6 dB low (48.32 %) but still read 46.25 % at 0 dBm. Gain stages alone restore the swing only from about 3 dB low, because the first stage gives them no more than its 0.1 dB. A wider stage 1 gives the most gain per mW, and well over the 3 dB first expected, because it drives the same light 2/5 um stage. The light stages then bring the swing to both rails by stage 3, and the output stage was cut from 15/51 um to 12/43 um to pay for stage 1. With stage 1 at 16/40 um the buffer held 6 dB low at 1.60 V but not at 1.58 V. Five units hold 7 dB low and 6 dB low down to 1.58 V for 0.19 mW more.

Two settings of the kept form were checked in lo_drive at ss_cold. With a 10 kohm bias resistor the bias did not settle within the 7 ns run, and the p line read 48.32 % at 6 dB high, against 48.82 % with 5.5 kohm. With a 40 um output pfet it read 48.16 % at 6 dB high.

## Figures of the kept form on the schematic

These figures come from the schematic before the light stages were trimmed for the layout, with the lo_drive bench's first form (7 ns, without the core's 6 fF of LO wiring).


Duty cycle and 10 to 90 % edges at the quad gate lines (lo_drive, schematic, p line, the n line within 0.42 % and 0.01 ps):

| Corner | Drive | Duty (%) | Rise (ps) | Fall (ps) |
|---|---|---|---|---|
| tt | 6 dB high | 49.50 | 36.8 | 33.6 |
| tt | 0 dBm | 49.94 | 37.0 | 33.6 |
| tt | 6 dB low | 50.08 | 37.1 | 33.6 |
| ss_cold | 6 dB high | 48.82 | 44.7 | 39.2 |
| ss_cold | 0 dBm | 50.96 | 45.7 | 39.4 |
| ss_cold | 6 dB low | 50.44 | 45.4 | 39.3 |
| ff_hot | 6 dB high | 49.60 | 34.6 | 33.1 |
| ff_hot | 0 dBm | 50.09 | 34.8 | 33.1 |
| ff_hot | 6 dB low | 50.24 | 34.9 | 33.1 |

The worst duty error is 1.19 % (n line 51.19 % at ss_cold, 0 dBm) and the slowest edge 45.7 ps.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| buffer power at 0 dBm (mW) | 5.20 | 3.66 | 9.93 | lo_drive |
| mixer supply current, enable low, 0 dBm LO (uA) | 0.0044 | 0.0004 | 1.67 | off |
| wake-up (us) | 1.518 | 2.371 | 0.988 | wake |
| LO buffer part of the wake-up (ns) | 2.9 | 3.7 | 2.9 | wake |
| high-range chain gain at 0 dBm (dB) | 16.21 | 17.31 | 14.77 | step |
| high-range chain gain 6 dB low (dB) | 16.21 | 17.29 | 14.77 | step |
| LO at the RF port, differential, 0 dBm (dBm) | -151.5 | -164.6 | -148.3 | step |

The LO buffer draws 1.668 uA of the 1.671 uA at ff_hot. The high-range gain 6 dB low is within 0.02 dB of its 0 dBm figure at every corner. Note that the schematic is symmetric, so the differential LO leakage holds only the numerical residue, and a drawn layout's imbalance will set the real figure.

## Past the nominal drive

At ss_cold the kept buffer was swept further in the block deck (12 ns).

| Drive | Duty (%) | Slowest edge (ps) |
|---|---|---|
| 12 dB high | 49.75 | 43.5 |
| 9 dB high | 48.72 | 43.5 |
| 6 dB high | 49.47 | 43.5 |
| 0 dBm | 51.31 | 43.4 |
| 2 dB low | 51.67 | 43.4 |
| 6 dB low | 50.66 | 43.5 |
| 7 dB low | 50.02 | 43.4 |
| 8 dB low | 45.51 | 43.3 |
| 9 dB low | 42.59 | 43.2 |
| 10 dB low | 34.75 | 52.6 |
| 11 and 12 dB low | no switching | |

The margin ends between 7 and 8 dB low, where the duty cycle falls. The edges hold down to 9 dB low, and the lines stop switching 11 dB low. The supply was swept at ss and -40 C in lo_drive (the worse line):

| Supply (V) | 6 dB high (%) | 0 dBm (%) | 6 dB low (%) |
|---|---|---|---|
| 1.60 | 48.68 | 51.24 | 50.48 |
| 1.58 | 48.49 | 51.29 | 48.65 |
| 1.55 | 48.10 | 51.33 | 45.92 |
| 1.52 | 47.53 | 51.23 | no switching |
| 1.50 | 47.03 | 51.04 | no switching |

The 6 dB margin holds down to 1.58 V and breaks at 1.55 V, and 6 dB high leaves the +/- 2 % band at 1.52 V.

## The drawn buffer

layout/lo_buffer.tcl draws the two chains as mirror images in one row of nfets and one of pfets, with stage 1, its header, foot and clamp beside the centre line and the light stages and the output stage toward the outer edges. Extracted with its wiring capacitance, the gate node carries 40 fF (most of it the MIM capacitor's own plate to substrate and edge capacitance), stage 1 14 fF, the light stages 5 fF each, stage 5 11 fF and out 18 fF, against the 2 to 5 fF that the schematic had estimated. The first layout of the old buffer, with a 35 um riser on stage 1, stopped switching at ss_cold even at 0 dBm, where its schematic still switched.

The schematic's sizes did not hold the margin extracted. At ss_cold the duty cycle with the LO 6 dB low read 42.45 %, because the extra node capacitance shrank stage 1's swing and the light stages then sliced it off centre. With the LO that weak, the duty cycle moves about 3 % for each 0.1 um of the light stages' pfets, while at 0 dBm and above it hardly moves, so those pfets set the weak-drive centre and stage 5's pfet sets the strong-drive one. Each row below is one `signoff sim` of lo_drive at ss_cold on the extracted buffer, drawn by a copy of the script with the sizes named, before the bench took the core's 6 fF of LO wiring.

| Light pfets (um) | Stage 5 pfet (um) | 6 dB high (%) | 0 dBm (%) | 6 dB low (%) |
|---|---|---|---|---|
| 4.5 | 14.4 | 45.53 | 48.31 | 30.61 |
| 5.0 | 14.4 | 48.77 | 51.39 | 42.45 |
| 5.5 | 14.4 | 51.43 | 53.96 | 56.92 |
| 5.25 | 14.4 | 50.18 | 52.74 | 49.52 |
| 5.25 | 13.5 | 51.96 | 54.51 | 51.28 |
| 5.3 | 15.0 | 49.34 | 51.91 | 49.88 |
| 5.3 | 15.3 | 48.81 | 51.39 | 49.37 |
| 5.35 | 15.5 (kept) | 48.74 | 51.31 | 50.49 |

Note that the centre found this way is narrow. A light stage's trip point moves by a few millivolts with mismatch, so the weak-drive duty cycle of a single sample can leave the +/- 2 % band. No mismatch run of the LO buffer was made.

The figures of the kept form come from the clean-clone CI run of d3ef819: `signoff run signoff/lo_buffer.toml` (lo_drive, buffer extracted, with the core's 6 fF of LO wiring on each line) and the off and wake benches of `signoff run signoff/mixer.toml` (mixer_core and lo_buffer extracted):

| Corner | Duty, 6 dB high / 0 dBm / 6 dB low (%) | Slowest rise / fall (ps) | Buffer power at 0 dBm (mW) | Off current (uA) | Wake-up (us) |
|---|---|---|---|---|---|
| tt | 49.85 / 50.27 / 50.29 | 46.2 / 43.4 | 6.28 | 0.005 | 1.52 |
| ss_cold | 48.71 / 51.31 / 50.54 | 59.0 / 50.6 | 4.49 | 0.0006 | 2.37 |
| ff_hot | 49.77 / 50.20 / 50.46 | 43.0 / 42.5 | 11.21 | 1.81 | 0.99 |

The figures are those of the p line, and the n line agrees within 0.07 %. The slowest edge at ss_cold, 59.0 ps, leaves only 1 ps to the limit. A 14/50 um output stage gained 1.6 ps for 0.2 mW and moved the duty cycle by 0.5 %, so it was not kept. The whole chain at ss_cold (doc/lo_sweep.md) reads 61.4 ps rise at the gate lines, of which about 1.6 ps comes from its 7 ps maximum time step (lo_drive with a 7 ps step read 58.5 ps where the 1 ps step read 56.9 ps, before the core's wiring was added), so the chain and the bench agree within about 1 ps.

Past its nominal supply the drawn buffer has no margin left. lo_drive at ss and -40 C on the extracted buffer (`signoff sim signoff/lo_buffer.toml lo_drive --corner ss_cold --at vdd=1.6,1.58,1.55,1.52`) read:

| Supply (V) | 6 dB high (%) | 0 dBm (%) | 6 dB low | Rise at 0 dBm (ps) |
|---|---|---|---|---|
| 1.60 | 48.44 | 51.28 | no switching through 10 and 90 % | 60.7 |
| 1.58 | 48.12 | 51.21 | no switching | 62.5 |
| 1.55 | 47.53 | 50.98 | no switching | 65.3 |
| 1.52 | 46.84 | 50.71 | no switching | 68.4 |

So the 6 dB margin breaks between 1.62 and 1.60 V, and the 0 dBm edge passes 60 ps there too, where the schematic held 6 dB low down to 1.58 V. The buffer meets its rows at the specification's lowest supply and not below it.

The extracted buffer draws 6.28 mW at tt, against 5.20 mW for its schematic, because the extracted wiring on its switching nodes adds about 1 mW at 2.43 GHz. That is over the 5.5 mW budget, and it is listed in signoff/pending. The mixer's power row (at most 16 mW at tt) still holds.
