# Ringing hidden by the step of the 1 ms ramp

## Failure
The startup bench ran each ramp with a largest step of a 4000th of the ramp, 250 ns for the 1 ms ramp. With HOLD defeated, the 10 us ramp read 359 mV of ripple, but the 1 ms run could not follow the ring and aborted, so ramp_ripple at 1 ms could only read 0 or nothing.

## Cause
The ring runs at 4.5 MHz when it starts and about 11 MHz before it stops (tt, extracted core, 1 ms ramp), so a period is 90 to 220 ns and needs several points. At 250 ns ngspice either damped the ring away in its Gear integration or stalled on it.

## Fix
Every ramp runs with a largest step of 20 ns, so the whole 1 ms ramp, and the window where VDD passes 1.0 to 2.8 V with it, is resolved. With HOLD defeated (schematic, tt, 1 ms ramp) the ripple reads 324 mV at 20 ns and the same 324 mV at 10 ns, and the run took 164 s against 204 s. With HOLD working, the 1 ms run takes 57 to 64 s of analysis on the extracted core against about 12 s before. The planted patch tests/faults/hold_defeated.patch keeps the case as a fault of ramp_ripple: on the extracted core it reads 357 mV at 10 us and 327.7 mV at 1 ms at tt, and 428.8 and 389.3 mV at ss_cold, and its 1 ms runs take 174 to 224 s.
