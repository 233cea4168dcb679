# A coarse step at the start of the supply ramps

## Failure
Three ways of running the 1 ms ramps at a coarse step at the bottom of the ramp and at 20 ns (startup bench) or 100 ns (ramp bench) above it were tried.

The first split the startup ramp into two decks: one at a 250 ns step up to 1.0 V, and a second that took every node's voltage at the end of the first as an initial condition (.ic) and shifted the sources' PWL to its new start. The second deck first stopped at 0.2 ns with "timestep too small" at IREF at every corner, because the initial conditions held both ends of the transducer's motional inductor and the inductor took -4.0 A between them. With those nodes left free, the HOLD-defeated fault's 1 ms run at tt still needed ngspice's stepping and transient fallback to find the second deck's first point, so the bench stopped there, which would have counted as a catch that no figure showed.

The second kept one transient: the step was left to the truncation error up to VDD = 1.0 V, the run was paused there (`stop when time > T`) and resumed with nostepsizelimit unset, so that tstep became the largest step. Where it ran through, the figures agreed with the one-step run to the last digit (ss_cold: settle 0.004 us, offset 2.59 mV, ripple 0, release 2.390 V, in 108 s in place of about 230 s), but the first points after the resume often failed with "timestep too small".

The third is the second with a fallback, and is kept.

## Cause
The failure follows the pause point, not the step. On the ramp bench at ff_cold (1 ms) it stopped at the resume with the step limit left unchanged too, and with the stop and nostepsizelimit kept or deleted. Pauses at VDD = 0.6, 0.7, 0.8, 0.9, 1.0 and 1.5 V failed, as did pauses after 340, 355 and 380 time points, while a pause after 300 points ran to the end and gave the one-step offset (1.059 mV), and pauses at 0.2, 0.4 and 0.5 V and after 365 points ran on past the resume without a failure until the run was stopped for time. The same deck, circuit and pause always give the same result: the testecho bench's sample 11 at ff_cold, paused at PWR_OK's edge, failed the same way in two sign-off runs. Driving the supply and IREF by PULSE in place of PWL sources did not change it, and the startup bench's ramp at ss_cold failed at 0.5 V as well, so no pause level is safe at every corner. No fault in the decks was found; ngspice 45's resume does not always restart from the paused point.

## Fix
The startup bench pauses at VDD = 1.0 V and keeps its 20 ns step from there to 10 us after the ramp. Every run of the command benches goes through one procedure (scripts/command.tcl): where a split run stops with "timestep too small", it is made again at its fine step from end to end, and the bench prints that it did. The fallback gives the one-step figures, so a failed resume costs the time of the coarse part but never a figure. On the startup bench's 1 ms ramp at ss_cold the resume failed both at 1.0 and at 0.5 V, so that corner runs the fallback; at ff_cold the 0.5 V pause ran to the end. The ramp bench is a deck that signoff runs and reads itself, and a log with "timestep too small" is a failed run there, so it keeps one step from end to end. The deck benches that keep a split pause where every corner and mismatch sample of the sign-off run ran through.
