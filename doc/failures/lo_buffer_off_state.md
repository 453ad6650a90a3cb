# LO buffer off state

With enable low the LO buffer cuts stage 1 of each chain from both rails with a header (xhead, 200 um pfet at L = 0.18) and a foot (xfoot, 36 um nfet), and an nfet clamp (xclamp, 8 um) holds the gate at vss. The bias resistor then pulls stage 1 down to the gate, so stage 2 rests at vdd, stage 3 at vss and the quad gates at vdd, while the LO keeps swinging at the coupling capacitor. This note records the two tries of a series switch in the bias resistor, which failed, and the first header and foot sizing, which slowed the edges by more than the buffer was allowed to lose (3 ps of its 20-80 % rise and fall at any case below, against the buffer without a power-down).

## How the figures were measured

Every figure comes from ngspice 45 through `signoff sim --schematic`, one bench at one corner at a time, with every cell including mixer_core from its schematic. The corners are those of signoff/mixer.limits.toml. The scratch decks were not committed.

| Deck | What it does |
|---|---|
| duty | mixer_top rebuilt around the buffer under test (the RF port terminated, enable high, the quad and the LO line estimates of circuits/top.spice as the load), a 7 ns transient with 1 ps steps. The duty cycle of each quad gate line is taken from its mid-supply crossings over the last 8 LO periods, and the 20-80 % edges are averaged over the same periods. |
| off | a copy of the off-state bench benches/off.sp (enable low, 0 dBm LO at 2.43 GHz, supply currents averaged over the last 24 LO periods of a 20 ns transient). |
| wake | enable rising at 10 ns with the 0 dBm LO running. The buffer is awake after the last LO period in which the differential gate voltage averages more than 4 % of the supply or either quad gate line misses 20 % or 80 % of the supply. |
| leak | an operating point of the buffer alone with enable low and the LO stopped, with the drain current of every device of one chain. |

The reference is the buffer without a power-down (git show main:circuits/lo_buffer.spice), run with the same duty deck.

| Case | Duty (%) | Rise (ps) | Fall (ps) |
|---|---|---|---|
| tt, 0 dBm | 50.40 | 23.45 | 21.93 |
| ss_cold, 0 dBm | 50.72 | 30.20 | 26.22 |
| ss_cold, 1 dB low | 50.83 | 31.44 | 26.98 |
| ff_hot, 0 dBm | 50.07 | 22.05 | 20.72 |

## Series switch in the bias resistor

The first try placed a transmission gate (1 um nfet, 2 um pfet, standard threshold) between the gate and the bias resistor, with an 8 um nfet clamp of the gate to vss. At ss_cold the gate rests near 0.7 V, where the nfet and pfet thresholds together nearly equal the supply. In a device sweep at ss_cold a transmission gate of two 1 um devices read 5.1 kohm at 0.6 V, 226 kohm at 0.8 V and 1.1 Mohm at 0.9 V, and 36 kohm at 1.1 V. Because it conducts well only when the gate is low, while stage 1 is high, the resistor's average current no longer balances at the trip point and the bias point moves.

The second try moved the transmission gate to the stage 1 end of the resistor (1 um nfet, 4 um pfet), where one device always has the full supply across its gate, and clamped the gate to vdd with a 24 um pfet to get a rest state with out high. The switch at stage 1 and the larger clamp at the gate loaded the two nodes enough that the chain lost its swing at ss_cold.

| Case | First try | Second try |
|---|---|---|
| tt, 0 dBm, duty | 52.58 % | 50.11 % |
| tt, 0 dBm, rise and fall | 23.44 and 21.86 ps | 23.44 and 21.96 ps |
| ss_cold, 0 dBm | quad gates swing 0.54 to 1.73 V, above mid-supply about 85 % of the time | quad gates swing -0.06 to 0.83 V, above mid-supply about 5 % of the time |
| ss_cold, 1 dB low | quad gates stay at 1.59 to 1.65 V | quad gates stay within 1.4 mV of vss |
| ff_hot, 0 dBm, duty | 51.24 % | 50.23 % |
| ff_hot, 0 dBm, rise and fall | 22.08 and 20.68 ps | 22.06 and 20.73 ps |
| Buffer off current, tt, ss_cold, ff_hot | 0.012, 0.000, 4.73 uA | 0.011, 0.006, 2.90 uA |

The ss_cold percentages come from the time above mid-supply rather than from crossings, because the edges did not reach 20 % and 80 % of the supply. The wake deck's 4 % rule alone read 1.2 to 3.7 ns for the two tries, because both quad gate lines failed in the same way and the differential average stayed near zero, so no wake time is given for them.

The off current of the first try is set by its rest state, not by the switch. With the gate at vss, stage 1 rests at vdd and out at vss, which leaves the two widest pfets off with the full supply across them. At ff_hot the leak deck read 2.11 uA in xp4 and 0.16 uA in xp2 of one chain, and 94 nA through the open switch's pfet. An nfet of the same width leaks less than a hundredth of that at ff_hot. Holding the gate at vdd instead needs a large pfet clamp, because the LO ripple that the clamp leaves on xp1's gate raises xp1's leakage. With the second try's 24 um pfet the buffer drew 2.66 uA at ff_hot with the LO stopped and 2.90 uA with it running, against a budget of 3 uA. The series switch was therefore not kept.

## First header and foot sizing

With a 100 um header, an 18 um foot and an 8 um clamp, every off-state figure was met, but the rise at the quad gates at ss_cold with the LO 1 dB low was 3.09 ps slower than the reference (34.53 against 31.44 ps), over those 3 ps. Widening the foot alone to 36 um moved the duty cycle to 53.8 %, because stage 1's trip point follows the ratio of header to foot resistance. Doubling both (200 um and 36 um) brought the rise to 33.41 ps with the 8 um clamp, and to 32.64 ps with a 4 um clamp (195 ohm). The 8 um clamp is kept, because it holds the gate through a sixth of the coupling capacitor's impedance rather than a third. The figures of the kept form are:

| Case | Duty (%) | Rise (ps) | Fall (ps) |
|---|---|---|---|
| tt, 0 dBm | 50.38 | 23.45 | 21.93 |
| ss_cold, 0 dBm | 50.95 | 30.56 | 26.43 |
| ss_cold, 1 dB low | 50.33 | 33.41 | 28.34 |
| ff_hot, 0 dBm | 49.97 | 22.06 | 20.73 |

The figures are those of the p line, and the n line agrees within 0.03 % and 0.01 ps. With enable low the off deck read 1.54 uA for the buffer and for the whole mixer at ff_hot, almost all of it in xp3 (about 0.75 uA a chain), which is off with the full supply across it in the rest state. The header leaks 18 nA. The wake deck read 2.47 ns at ss_cold, counted in whole LO periods (0.41 ns), and while disabled the gate stayed within 0.08 V of vss and stage 1 within 22 mV. The off current and wake-up at every corner come from the sign-off's off and wake benches (doc/power_down.md).
