# Chain runs timed out on a slower host

A clean-clone CI run of commit 69185ca (`bash .ci/run`, 8 cores, nothing else running, 2026-12-25 from 14:21 UTC) was red: none of the four chain runs (tt, ss_cold and ff_hot in signoff/mixer.toml, ss_hot_high in signoff/crossing.toml) had finished after signoff's default time-out of 30 minutes, so the rows that read the chain had no figure. Every other row passed or was the pending low_range_compression, and `make test` took 2071 s.

## Cause

The host of that run (8 cores of an AMD EPYC of family 23, model 1, at 2.0 GHz) runs the same decks about twice as long as the host on which this release's benches were tuned. The chain at tt took 859 s of one thread there (`signoff sim`) and 1588 s here (ngspice alone, table below); in this CI run each step sample took 328 to 379 s against 141 s there, and each supply sample 157 to 169 s against about 70 s. The first clean-clone CI run of this release, on 0833105 on the earlier host, was green in 1195 s, its slowest chain run taking 978 s.

The chain also takes more steps than its 7 ps maximum step sets. Runs of benches/chain.sp at tt on the slower host, by ngspice alone in a study folder (`rusage all` after the transient):

| Run | Accepted time points | Rejected | Thread time |
|---|---|---|---|
| chain as in CI, 1.64 us | 313468 | 98420 | 1588 s |
| the same with the taps and settling from PWL sources and no co-simulation | 235740 | 2015 | 1040 s |
| the same to 150 ns, with only a d_source and a d_buffer added, driving nothing analog | 28667 | 9062 | 89 s |
| the same to 150 ns with no XSPICE instance | 21572 | 201 | 62 s |

Any event-driven XSPICE instance in the circuit, even one with no analog port, makes ngspice 45 take about 1.3 times the accepted steps and reject one in four. The range control's co-simulation is needed, because the chain bench shows the logic acting in the run, so the chain keeps it. The trapezoidal rule with the co-simulation took 1245 s but moved the high-range gain by 0.024 dB against Gear's method, more than the 0.02 dB allowed, and it once stopped at the crossing (doc/failures/chain.md).

## Fix

The chain bench's time-out is 60 minutes in signoff/mixer.toml and signoff/crossing.toml (`minutes = 60`), which covers the slower host with margin. No figure, limit or sample count changed. The next clean-clone CI runs on the slower host, on 1a1b372 and 7dd8e90, were green with the same figures; on 7dd8e90, with nothing else running, the four chain runs took 2031 to 2565 s and `make test` 2652 s, above the 20-minute aim of this release (doc/signoff_cost.md, ci_time in signoff/pending).
