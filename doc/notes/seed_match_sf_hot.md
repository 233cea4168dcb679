# Seeded operating point 5.3 mV from the ramp's end at sf_hot

## Failure
The startup bench compares the seeded operating point with the end of its 10 us ramp, 10 us after the ramp (rows seed_voltage and seed_current, at most 5 mV and 1 %). At the crossing sf_hot (sf, 3.0 V, 85 C) VMID ends 5.30 mV above the seeded point (1.50453 V against 1.49923 V), with INP and OUT following it. The currents match within 0.010 %. Every corner of the sign-off and the other ten crossings lie between 1.22 and 4.73 mV.

## Cause
The seeded point is the DC solution, where VMID sits on its slow rhigh divider. At the end of the ramp VMID still carries the step that it took when WAKE released the fast divider, and that step decays only with VMID's own time constant of more than 100 us. The branch currents and the levels show the same live amplifier at both points, so the seed is on the supply's branch, and the difference is the unsettled VMID.

## Fix
None here: the ramp's length belongs to the startup bench's transient, and the kick to the wake cell. The crossing stays a listed miss of seed_voltage at 5.30 mV.
