# Two decks joined at the 1 ms ramp's fine step

## Failure
The startup bench's 1 ms ramp was first split into two decks: one at a 250 ns step up to VDD = 1.0 V, and a second at 20 ns that took every node's voltage at the end of the first as an initial condition (.ic) and shifted the sources' PWL to its new start. In the first trial the second deck stopped at 0.2 ns with "timestep too small" at node IREF at every corner, because the initial conditions held both ends of the transducer's motional inductor and the inductor took -4.0 A between them. With those nodes left free, the HOLD-defeated fault's 1 ms run at tt still needed ngspice's stepping and its transient fallback to find the second deck's first point, so the bench stopped there, which would have counted as a catch that no figure showed.

## Cause
An initial condition on every node is not the state of the circuit: device charges, inductor currents and the sources' phase are solved again at the join, and a circuit that is ringing at the join (as it is with HOLD defeated) has no nearby DC point.

## Fix
The ramp stays one transient. The step is left to the truncation error (nostepsizelimit, no tmax) until VDD passes 1.0 V; there the run is stopped, nostepsizelimit is unset and the run resumes, and ngspice then takes the 20 ns tstep as its largest step up to 10 us after the ramp. No state is copied and no source is shifted, so the fault's ring runs on through the point where the step changes.
