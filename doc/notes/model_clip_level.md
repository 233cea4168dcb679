# Model clips an echo at 1.45 V

## Failure
The model's echo burst read 4.3 dB below the transistors', while its gain at 5 MHz in AC agreed within 0.01 dB.

## Cause
The lower clip level was taken as the lowest OUT in the step run, which then had only a rising step. Its lowest point was the undershoot after the step (1.45 V), so the model clipped every negative half-cycle there.

## Fix
The step run drives OUT into both rails, so the levels come from real clipping. At every corner the core's output reaches both rails in overload, and the fitted headroom is zero.
