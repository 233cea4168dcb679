# Inductor current at the join of the 1 ms ramp

## Failure
The startup bench's 1 ms ramp now runs at a 250 ns step up to VDD = 1.0 V and at 20 ns from there, as two decks: the second takes every node's voltage at the end of the first as an initial condition (.ic). In the first trial the second deck stopped at 0.2 ns with "timestep too small" at node IREF, at every corner.

## Cause
The initial conditions were also given to the nodes on both ends of the transducer's motional inductor and to the nodes set by the bench's sources. ngspice holds each such node through a large conductance while it solves the initial point, so the inductor, a short at DC, took -4.0 A between its two held ends and carried that current into the transient.

## Fix
The nodes set by a source (the supply, PWR_OK, the drive and test sources, the two core supply pins behind their 0 V probes) and the transducer's inner nodes get no initial condition and are solved with the operating point, as are the devices' own inner nodes. The second deck must start within 1 mV of where the first ended on OUT, VDD and HOLD, or the bench fails. At tt the figures of the 1 ms ramp are unchanged (settle 0.003 us, offset 1.97 mV, ripple 0, release 2.026 V), and the waveforms of OUT and the pin currents lie on the single run's, apart from a step of 0.4 uA in the VDDB current at the join.
