# Chain design failures

## Follower inputs drifted for half a microsecond

The first whole-chain run at tt (benches/chain.sp, schematic) showed the follower input common mode drifting 20 mV across the high-range window, twice the 10 mV allowed. When the LO starts, and again at a range change, n0 steps and C_c carries the step onto both follower inputs. The inputs recover through R_b into vcm, but vcm was the midpoint of a 2 x 150 kohm divider. Through R_b and C_c it formed a second pole near 0.5 us, so the follower inputs settled with that time constant instead of the 0.1 us of R_b and C_c. A unity-gain OTA with the followers' input stage now drives vcm at about 4 kohm, so the inputs settle with R_b and C_c alone.

## IF frequency read from unsettled crossings

The first chain run at tt read the IF at 9.84 MHz, because it timed two IF periods from 100 ns onwards, while the tone's own start through the coupling high-pass still shifted the zero crossings. The measurement now times two periods ending in the settled low-range window and reads 10.00 to 10.02 MHz at the three corners (signoff run, schematic).
