# Chain design failures

## Follower inputs drifted for half a microsecond

The first whole-chain run at tt (benches/chain.sp, schematic) showed the follower input common mode drifting 20 mV across the high-range window, twice the 10 mV allowed. When the LO starts, and again at a range change, n0 steps and C_c carries the step onto both follower inputs. The inputs recover through R_b into vcm, but vcm was the midpoint of a 2 x 150 kohm divider. Through R_b and C_c it formed a second pole near 0.5 us, so the follower inputs settled with that time constant instead of the 0.1 us of R_b and C_c. A unity-gain OTA with the followers' input stage now drives vcm at about 4 kohm, so the inputs settle with R_b and C_c alone.

## IF frequency read from unsettled crossings

The first chain run at tt read the IF at 9.84 MHz, because it timed two IF periods from 100 ns onwards, while the tone's own start through the coupling high-pass still shifted the zero crossings. The measurement now times two periods ending in the settled low-range window and reads 10.00 to 10.02 MHz at the three corners (signoff run, schematic).

## Time step too small at one crossing

With the gm reference loop in the bias, the chain at the crossing ss, 1.62 V, 85 C, high R and C (`signoff sim crossings/crossings.toml chain`, schematic) stopped at 1.511 us with a time step too small under the trapezoidal method, and printed no figure. The other three crossings and the three corners ran. benches/chain.sp now sets `.options method=gear`. At tt the high-range gain moved by less than 0.01 dB between the two methods, and the crossing now runs (doc/crossings.md).

## IF crossings lost to the untrimmed offset

In mismatch samples the differential IF carries an untrimmed offset of up to about 19 mV, larger than the low-range IF amplitude, so the IF never crossed zero and 8 of 10 samples gave no IF frequency and no gain. The zero crossings are now taken about the window's mean (if_mean). `signoff sim signoff/mixer.toml chain --corner tt --samples 2` then gave a range step of 11.82 and 11.86 dB in both samples.
