# Model winds up in overload

## Failure
In the step run the model's OUT stayed at VDD for 0.65 us after the input had reversed, where the transistors left the rail within 10 ns. A first repair then failed every model operating point ("Transient op failed, timestep too small").

## Cause
The first stage's state integrates the tanh-limited drive, whose largest value is the slew rate times the first pole's time constant: about 170 kV at tt. A clamp of fixed weight 1000 held it near 175 V, and the state had to slew all the way back. The repair scaled the clamp by one over the supply span, which is zero while ngspice steps the sources up from zero, so the model divided by zero.

## Fix
The clamp holds the state within 0.55 of the supply span with a weight of 100 times the largest drive per volt beyond the limit, which does not depend on the supply. The model now leaves the rail as soon as the input reverses.
