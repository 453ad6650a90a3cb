# Wake count rejected by synthesis

The first form of the range control's wake count did not elaborate in Yosys with its built-in slang frontend, which stopped with "multiple asynchronous loads unsupported" (`read_slang rtl/range_ctrl.sv` followed by `synth -top range_ctrl`).

## Cause

The wake flag and its 8-bit count shared one process with two asynchronous controls. The synchronised enable loaded the count and set the flag when it fell, and reset cleared both. The frontend accepts one asynchronous control for each process.

## Fix

Only the wake flag keeps an asynchronous control, the set from the synchronised enable, so that settling still rises with no clock. Reset clears the flag on the clock, and the count is loaded and cleared on the clock. A clocked load is enough because the synchronised enable stays low for at least one whole cycle before it rises, so the count is loaded cleanly on the edge before the rise. Reset holds settling high through the reset's own count, so a flag that is cleared one edge after the reset is never seen at the pin.
