# Fine-step windows in the tester's sequence

## Failure
Three ways of running more of the tester's sequence at the truncation-error step were tried on the mode and testecho benches (schematic cells, extracted core, mismatch samples 1 to 3 at tt, ss_hot, ss_cold and ff_cold).

With the first pause moved from PWR_OK's edge (10 us) to just before TEST_EN rises (12 us), the mode run of ss_cold sample 2 stopped at 10.75 us with "timestep too small" at node VDD, in a quiet span where the step had grown to 79 ns. Sample 3 of the same corner passed, and so did the same split in testecho at every sample, whose longer run gives a different largest step.

With the truncation step through TEST_EN's edges, the offsets read later moved by 0.04 to 0.07 mV (ss_cold sample 3), because each edge's tie stores OUT's state on the feedback network when it releases.

In testecho, the truncation step up to the echo (18 us) moved gain_db by up to 0.0047 dB (ss_hot sample 2), and with the step kept at 2 ns from TEST_EN's fall (15 us) it still moved by up to 0.0063 dB (tt sample 2). Both are more than 1 % of the figure's distance to its limit. A least-squares fit of the 5 MHz component over the same read window gave the same gain to 0.00001 dB in every run compared.

## Cause
The gain is the ratio of two peak-to-peak values taken from the simulator's own points, 100 to a period at 2 ns. Each reads low by up to 1 - cos(pi/100), about 0.004 dB, depending on where the points fall on the peaks. Any change before the echo shifts the points, so the figure moves by this reading error while the circuit's gain does not.

## Fix
mode runs at the truncation-error step until PWR_OK rises, between the entry's tie and the step, from the step's read to TEST_EN's fall, and after the exit's tie. It runs at 4 ns at most from 10 us to 12.6 us (WAKE's fall, TEST_EN's rise and its tie), from 12.95 us to 13.2 us (the entry read, the step and its read) and from 14.99 us to 15.7 us (TEST_EN's fall and its tie). ngspice allows a pause after a resume: `delete all`, a new `stop when`, and `set` or `unset nostepsizelimit` before each `resume`. Across the 12 runs compared, no figure moved by more than 5 % of its allowed move, and the waveforms overlay.

teststep runs at the truncation-error step up to 99 ns and after 255 ns and at 1 ns at most between, with the same result.

testecho keeps its single pause at 10 us. A gain read that does not depend on where the points fall (a fit, or interpolated peaks) would let it take the same windows as mode, but it would move the figure once by up to the reading error above.
