# Model gain read low, and its compression came from the wrong curve

The first model bench read 0.57 to 0.95 dB below the chain transient (gain_error_db 0.71 at tt, 0.95 at ss_cold and 0.57 at ff_hot, `signoff sim signoff/mixer.toml model` at each corner on the extracted core). The 0.95 dB at ss_cold left almost nothing of the 1 dB row.

## Cause

The transconductance was taken per volt of the bench's drive source, which feeds the gates through R_p. At 2.44 GHz the gate capacitance against R_p leaves only 0.89 of the drive on the gates (benches/model/large_signal.sp at tt, smallest level), so the effective transconductance read 1.0 dB low while the match gain already stood for the gate voltage. The frozen quad's loss at the common source is real and stays in the model (0.6 dB at tt).

The cubic term and the clip came from a DC sweep of the gate voltage. At DC the bias loops follow the sweep and the loaded ladder side runs out of headroom, so that curve clipped at about 1.05 mA and put the model's 1 dB compression at -22.6 dBm at ss_cold, against 1.11 dB of low-range compression at -15 dBm in the transistor chain.

## Fix

Every transfer in benches/model/blocks.sp is now referred to the measured gate voltage. The cubic term comes from benches/model/large_signal.sp, 12 levels of a 2.44 GHz gate tone, each 15 periods long from the operating point, so the bias loops hold their rest point as they do under a tone. Each side of the model clips at a current fitted so that the model's 1 dB point falls on that run's. It is 1.0 to 1.8 times the quad's rest current, because the falling side of a square-law pair runs out later than a cubic says.

After the fix the model reads 0.29 dB above the chain at tt, 0.11 dB at ss_cold and 0.35 dB at ff_hot (release run of 2026-12-25, with the followers of doc/design_review.rst R4.2).
