# Model slew fit does not converge

## Failure
The first model bench stopped with "slew fit did not converge: 97.3 V/us against 105 V/us after 4 runs" at tt.

## Cause
The step was applied at the transducer's source. The motional branch (Rm with Lm) rounds a step into an S-curve of about 20 ns, so the rising edge of OUT followed the input and never slewed. The model's steepest edge then stopped growing with its slew parameter, and no scaling could reach the transistors' figure.

## Fix
The step now reaches INP from 50 Ohm through 10 nF, with the transducer still connected, and asks OUT for more than either rail: +0.5 V and then -1 V at INP. Both edges slew, and the fit converges in two runs at every corner.
