# CI ran past 30 minutes once the model bench landed

The first clean-clone CI run with the model bench, the logic bench and the flow was green but took 2080 s on 8 cores (`.ci/run`, 2026-12-25).

## Cause

signoff starts jobs in the order of the rows that need them, and the project's own rows come after the specification's. The 10 mismatch samples of range_step_mismatch, each a 1.64 us chain transient of about 580 s, therefore started last, and the last two ran alone for about 380 s. The noise bench added a 150 ns switching transient beside its two frozen copies, about 4 minutes a corner.

## Fix

range_step_mismatch runs on the step bench (benches/model/chain.sp), the whole chain with its taps held by the bench, which needs no 32-cycle settling window and stops at 1.22 us. The limit and the 10 samples are unchanged, and the range control still drives the chain bench at every corner. Samples 1 and 2 agree with the chain bench within 0.001 dB. The noise bench takes its conversion gain from the frozen quad, 0.1 to 0.4 dB above the chain. The next clean-clone CI run took 1384 s.
