# Chain design failures

## Follower inputs drifted for half a microsecond

The first whole-chain run at tt (benches/chain.sp, schematic) showed the follower input common mode drifting 20 mV across the high-range window, twice the 10 mV allowed. When the LO starts, and again at a range change, n0 steps and C_c carries the step onto both follower inputs. The inputs recover through R_b into vcm, but vcm was the midpoint of a 2 x 150 kohm divider. Through R_b and C_c it formed a second pole near 0.5 us, so the follower inputs settled with that time constant instead of the 0.1 us of R_b and C_c. A unity-gain OTA with the followers' input stage now drives vcm at about 4 kohm, so the inputs settle with R_b and C_c alone.
