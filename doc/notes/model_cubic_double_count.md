# Model distortion counted twice

## Failure
With the cubic term fitted from the core's open-loop HD3 alone, the model read HD3 of -56.0 dBc against the core's -68.7 dBc at tt, in the same open-loop run.

## Cause
The model's first stage limits its drive by a tanh, as the input pair does, and that tanh already makes a third harmonic. The cubic term added the core's whole HD3 on top of it. The two also differ in phase, so a cubic fitted to the difference's real part alone gave -74.6 dBc instead.

## Fix
The bench first runs the model with both polynomial terms at zero, and fits k2 and k3 so that the complex sum of the model's own harmonic and the term's has the core's magnitude, taking of the two roots the one nearer in phase. The model now reads HD2 and HD3 within 0.2 dB of the core at every corner.
