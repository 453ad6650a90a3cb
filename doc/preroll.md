# Pre-roll agreement

Written by scripts/preroll.sh (make preroll) on 2026-12-24. Schematic, typical corner.

| Figure | CI pre-roll | Long pre-roll | Difference | Allowed |
|---|---|---|---|---|
| chain.gain_high_db | 16.76 | 16.7613 | 0.001 | 0.05 |
| chain.gain_low_db | 4.86753 | 4.86757 | 0.000 | 0.05 |
| chain.range_step_db | 11.8925 | 11.8937 | 0.001 | 0.05 |
| supply.psrr_db, sample 1 | 54.1524 | 54.1363 | 0.02 | 1 |
