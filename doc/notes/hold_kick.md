# HOLD kicked below VSS by the tail in an overload

## Failure
In the 10x overload at ff_cold the soa bench read 4.10 V from gate to body on Menable, the tail's HOLD switch: HOLD swung from 0.50 V below VSS to 0.6 V above it at 5 MHz while the tail moved between 2.1 and 3.4 V (3.74 V at tt).

## Cause
Once released, HOLD was held low only through Mhold_n and Mhold_rdy_n in series, each 0.5/8 um so that HOLD would fall slowly. That is several hundred kOhm against Menable's gate capacitance of about 0.2 pF to the tail, so the tail's swing in the overload passed straight onto HOLD.

## First attempt
A keeper (0.5/1 um NMOS driven by an inverter from HOLD) held HOLD within 0.085 V of VSS, but it made HOLD a latch. The operating point then failed source stepping in 3 of 12 mismatch samples of the teststep bench at tt, and in 10 of the 144 sampled runs of the whole sign-off, while the same samples converged without it. A loop with two states in the bias path is what the design avoids (ramp_oscillation.md).

## Fix
Mhold_n and Mhold_rdy_n are 2/1 um. HOLD then stays within 0.05 V of VSS in the same overload, Menable sees at most 3.64 V, and the soa bench's worst device is 3.75 V at ff_cold (the edge detectors in the tester's sequence). HOLD now falls within about 20 ns at release. OUT takes a single step of about 0.1 V there while WAKE still ties it to INN, and the ramp ripple reads at most 5.5 mV (ss_cold, 10 us ramp) against 20 mV. HOLD releases at 1.88 to 2.40 V and is asserted again at 1.72 to 2.20 V over the corners (startup bench, extracted), and all 12 samples of teststep at tt converge.
