# Fine-step windows in the tester's sequence

## Failure
Three ways of running more of the tester's sequence at the truncation-error step were tried on the mode and testecho benches (schematic cells, extracted core, mismatch samples 1 to 3 at tt, ss_hot, ss_cold and ff_cold).

With the first pause moved from PWR_OK's edge (10 us) to just before TEST_EN rises (12 us), the mode run of ss_cold sample 2 stopped at 10.75 us with "timestep too small" at node VDD, in a quiet span where the step had grown to 79 ns. Sample 3 of the same corner passed, and so did the same split in testecho at every sample, whose longer run gives a different largest step.

With the truncation step through TEST_EN's edges, the offsets read later moved by 0.04 to 0.07 mV (ss_cold sample 3), because each edge's tie stores OUT's state on the feedback network when it releases.

In testecho, the truncation step up to the echo (18 us) moved gain_db by up to 0.0047 dB (ss_hot sample 2), and with the step kept at 2 ns from TEST_EN's fall (15 us) it still moved by up to 0.0063 dB (tt sample 2). Both are more than 1 % of the figure's distance to its limit. A least-squares fit of the 5 MHz component over the same read window gave the same gain to 0.00001 dB in every run compared.

## Cause
The gain is the ratio of two peak-to-peak values taken from the simulator's own points, 100 to a period at 2 ns. Each reads low by up to 1 - cos(pi/100), about 0.004 dB, depending on where the points fall on the peaks. Any change before the echo shifts the points, so the figure moves by this reading error while the circuit's gain does not.

## Fix
mode runs at the truncation-error step until PWR_OK rises and at 4 ns at most after it, in place of 2 ns. A version with six pauses, 4 ns only through WAKE's fall, the TEST_EN edges and the step's read and the truncation step between them, gave the same figures on samples 1 to 3 but saved little over the single pause, and every resume in a deck is a run that ngspice may fail (doc/notes/startup_join.md), so one pause is kept. In the run of all 48 mode runs (`signoff sim signoff/cowrie_echo.toml mode`) against the clean-clone run of commit e5e162c at 2 ns, the largest moves were 0.002 % in step_error_pct, 0.010 mV in entry_offset_mv and 0.018 mV in exit_offset_mv, and every run ran through.

teststep runs at the truncation-error step up to 99 ns and after 255 ns and at 1 ns at most between. Over all 48 runs error_pct moved by at most 0.002 % and the feedthrough figures not at all.

testecho runs at 2 ns from end to end, as before the split. A gain read that does not depend on where the points fall (a fit, or interpolated peaks) would let it run coarser before the echo, but it would move the figure once by up to the reading error above. Its split at PWR_OK's edge (10 us) stopped with "timestep too small" at 10.0015 us in sample 11 at ff_cold in both sign-off runs of that tree made here; a truncation step into the edge (pause at 10.01 us or 17.9 us) failed there too. Pausing before the edge failed in more samples: at 9.9 us 19 of the 48 runs stopped at the resume, and at 9.99 us, behind an added PWL breakpoint, 4 of 48.
