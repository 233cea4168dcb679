# A coarse step below 1.0 V on the 1 ms ramps

## Failure
Two ways of running the 1 ms ramps at a coarse step below VDD = 1.0 V and at 20 ns (startup bench) or 100 ns (ramp bench) above it were tried, and neither is kept.

The first split the startup ramp into two decks: one at a 250 ns step up to 1.0 V, and a second that took every node's voltage at the end of the first as an initial condition (.ic) and shifted the sources' PWL to its new start. The second deck first stopped at 0.2 ns with "timestep too small" at IREF at every corner, because the initial conditions held both ends of the transducer's motional inductor and the inductor took -4.0 A between them. With those nodes left free, the HOLD-defeated fault's 1 ms run at tt still needed ngspice's stepping and transient fallback to find the second deck's first point, so the bench stopped there, which would have counted as a catch that no figure showed.

The second kept one transient: the step was left to the truncation error up to 1.0 V, the run was stopped there and resumed with nostepsizelimit unset, so that tstep became the largest step. It gave the same figures at tt (settle 0.003 us, offset 1.90 mV, ripple 0, release 2.091 V) and the fault read 328.9 mV, but the first point after the resume failed with "timestep too small" at node VDD on the ramp bench at ff_cold and on the startup bench at ss_cold, in the sign-off run of a clean clone. A breakpoint at the pause and pauses at 0.8, 1.2 and 1.5 V failed the same way.

## Cause
An initial condition on every node is not the state of the circuit, and a ringing circuit has no nearby DC point at the join. After the resume, the steps before the pause had grown to about 20 us against the new 100 ns limit; the cause of the failed first point was not found.

## Fix
None kept. The startup bench's ramps run at their fine step from end to end and the ramp bench at a 4000th of the ramp (at most 100 ns), as before; the split stays only where the step before the pause is already short (the power-up sequences at PWR_OK's edge and the distortion runs' settling periods).
