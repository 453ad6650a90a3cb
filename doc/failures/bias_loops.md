# Bias loop and start-up measurement failures

Figures in these notes come from the schematic. The stability and startup figures are from `signoff sim signoff/mixer.toml stability` and `signoff sim signoff/mixer.toml startup` at the named corners. The comparisons with Middlebrook's method come from scratch decks outside the committed benches, which added a current source at each break of the bias block.

## Voltage injection read the vcm buffer 10 deg high

With a 0 V probe alone at the xbuf_fb gate, the vcm buffer read 116.8 deg at 740 MHz at tt. Near that crossover the buffer output is not low against the gate of xbuf_fb, so the probe loads the loop. Middlebrook's method, with a second run that injects current into vcm, gives 106.6 deg at 642 MHz. The stability bench now uses Middlebrook's method for this loop. At the gate breaks, voltage injection reads within 1 deg of Middlebrook's method, so those keep the single probe.

| Loop | Break | Voltage injection | Middlebrook | Bias block |
|---|---|---|---|---|
| dref reference | xmb gate | 69.2 deg | 68.5 deg | before the gm reference was added |
| vb_bleed replica | xrbleed gate | 89.1 deg | 88.8 deg | before the gm reference was added |
| gm reference | xpo gate | 45.7 deg | 45.5 deg | with the gm reference |

## The gm reference loop misses its margin with the chain's load on vb_rf

The gm reference loop reads 45.7 deg at 7.1 MHz at tt, 47.4 deg at ss_cold and 49.5 deg at ff_hot, against at least 50 deg. In mixer_if, vb_rf reaches each transconductor gate through R_p (200 ohm), and each gate carries the match's 8 pF DC block and its trim capacitor. With R_p and the gates alone, as in the follower copies of the stability bench, the same loop reads 58.6 deg at 14.5 MHz at tt. The added capacitance lowers the pole at vb_rf below the loop's crossover. Doubling the capacitor on y to 12 pF raised the margin only to 48.7 deg at tt. The vb_rf diode now carries 0.2 mA (eight 1.5 um units, 1/5 of a transconductor side) instead of 50 uA, which lowers its impedance and moves the pole above the crossover. With 6 pF on y the loop then read 59.6 deg at 12.4 MHz at tt, 62.2 deg at ss_cold and 59.7 deg at ff_hot, but only 48.8 deg at the crossing ff, 1.98 V, 85 C with high R and C (`signoff sim crossings/crossings.toml stability`), where its DC gain is highest. With 12 pF on y that crossing reads 55.3 deg at 6.9 MHz. In the CI run of make test, with 12 pF and the extracted core, the worst bias loop (stability.pm_bias_deg) reads 68.3 deg at tt, 71.6 deg at ss_cold and 66.1 deg at ff_hot, set by the gm reference loop at tt and ss_cold and by the dref reference loop at ff_hot (gm reference 67.6 deg there).

## A dead bias block reads as a stable one

A beta multiplier left at zero current has almost no loop gain, so every bias loop would read below unity and get a margin of 180 deg. The operating point of the stability bench needs gmin stepping at ss_cold, and a converged operating point can land in that state. The bench now reads the reference current at its operating point and prints no vcm or bias margin when it is below 8.5 uA.

## The reference current hid the replica loop

The startup bench used to judge the reference current alone. After a 1 us ramp at tt, that current is settled when the ramp ends, while vb_bleed and the quad currents take 1.1 us because the replica loop settles later. The settle time is now the latest over the reference current, vb_rf, vb_bleed, ib_p, ib_n, vcm and both quad currents, each with the loads that it has in mixer_if. With the start-up devices removed, the bias at ff_hot starts late on a 100 us ramp. The quad currents then settle 5.4 us after the ramp, while the reference current alone settles in 4.6 us.

## Measurement library traps

Three traps in ngspice's control language gave wrong answers while the new measurement modes were written.

| Trap | Effect | Fix |
|---|---|---|
| `imag()` of a real vector returns the vector itself | a real vector passed the complex check | a vector is complex where its magnitude exceeds the magnitude of its real part |
| a running minimum started from 1e30 as `m + (x - m)*(x < m)` | 1e30 cancelled and the minimum read 0 | select with `x*(x < m) + m*(x >= m)` |
| `t*(t > 0)` for a negative `t` | the settle time printed as -0, which reads as a negative figure against a lone max | `abs(t)*(t > 0)` |
