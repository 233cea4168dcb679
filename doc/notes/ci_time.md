# CI five times longer in one step

## Failure
A clean clone's .ci/run took 49 min of wall time and 224 CPU-min on 8 cores once the safety benches had landed, against 8 min and 47 CPU-min one step earlier. A machine with 2 cores would need about two hours, past the 120 min that a CI run may take. The sign-off run of commit 7723329 on this machine, with other work beside it, gave 225 CPU-min for signoff/cowrie_echo.toml and 13 CPU-min for signoff/lna_core.toml.

## Cause
Every transient ran at one largest step from end to end, because ngspice's tran takes a single tmax. The tester's sequence (mode and testecho, 12 samples at four corners) ran its 10 us supply ramp at the 2 ns step that only the test-mode step and the echo need, and the distortion runs (openloop, the model bench's core, thd, margin) ran their settling periods at the 0.25 ns grid of the periods that are read. In the mode run at tt, 9,442 time points were taken, about 8,750 of them forced by the 2 ns limit.

## Fix
One transient is run in two parts without a second deck: with nostepsizelimit set and no tmax, the largest step is (tstop - tstart)/50, so the truncation error alone sets the step; `stop when time > T` pauses the run, nostepsizelimit is unset, the stop is deleted, and `resume` makes ngspice initialise the transient again, which now takes tstep as its largest step. The split is placed where nothing is read yet: at PWR_OK's edge in mode, testecho, powerup and power, and at the start of the read periods in thd, openloop, margin and the model bench's distortion run. On the mode run at tt the figures agree with the 2 ns run to the fourth digit (step error 0.00696 %, entry 1.031 mV, exit 0.172 mV) with 4,599 time points and 13,220 iterations in place of 24,204. At the pause ngspice prints "doAnalyses: Too many iterations without convergence" in the macro's decks (a small RC test does not print it); the run resumes from the paused point and no figure moves, so the line is not a failure. The two configurations now run side by side, and .ci/run prints each bench's analysis seconds against its budget in .ci/budgets, with the wall and CPU time of the whole run.

A resume does not always go on from the paused point: ngspice 45 stops some runs with "timestep too small" at the first points after it, depending on the pause and the sample (doc/notes/startup_join.md). The command benches therefore run a failed split again at one step, and the deck benches keep a split only where every corner and sample of a full run ran through; testecho went back to one step (doc/notes/sequence_windows.md).
