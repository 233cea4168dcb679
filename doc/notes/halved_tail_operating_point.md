# Halved-tail fault stops at the operating-point check

## Failure
With tests/faults/halved_tail.patch applied, the noise bench at ss_hot no longer reaches its figure: the operating-point check fails with the output stage at 14.9 IREF against its expected 36. signoff counts a bench that stops as an error, not as a failed row, so the fault entries halved_tail_noise and halved_tail_model are not caught.

## Cause
The fault halves the tail and so doubles the current that the folded cascode's branches carry through the floating current sources. Their gate-source voltages rise, and the class-AB loop takes it off the output NMOS, which falls from 33.8 to 14.9 IREF. The check takes the tail's expected ratio from the tail's own size (25 IREF under the fault, read 24.1), so the tail passes, and the output stage's loss is what stops the bench.

## Fix
None in this change. Both fault entries stand in signoff/pending until they are aimed at something that the check's failure reaches.
