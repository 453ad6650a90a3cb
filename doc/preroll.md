# Pre-roll agreement

Written by scripts/preroll.sh (make preroll) on 2026-12-25. Typical corner, mixer_core extracted from its layout with wiring capacitance, the other cells from the schematic.

| Figure | CI pre-roll | Long pre-roll | Difference | Allowed |
|---|---|---|---|---|
| chain.gain_high_db | 15.9875 | 15.9875 | 0.000 | 0.05 |
| chain.gain_low_db | 4.13993 | 4.13887 | 0.001 | 0.05 |
| chain.range_step_db | 11.8476 | 11.8487 | 0.001 | 0.05 |
| supply.psrr_db, sample 1 | 53.1813 | 53.1925 | 0.01 | 1 |
