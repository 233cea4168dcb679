# VMID kicked when the fast divider was released

## Failure
In the first wake cell the 5 kOhm fast divider was switched at the rails and joined VMID directly.
When WAKE fell, the two rail switches did not open at the same instant, and VMID moved by 57 mV at tt (wake block bench).

## Cause
Between the two rail switches opening, the half of the divider still connected pulled VMID towards its rail through 5 kOhm, and the 20 pF decoupling held the error.

## Fix
The divider reaches VMID through a transmission gate of its own, which opens before the rail switches.
The VMID step on release is now under 1 mV at every corner of the wake block bench.

The wider INP switches and fast divider of the dip fix (dip_inp_settling.md) raised the kick to about 3.5 mV (ramp bench, ss_hot, 1 ms ramp, extracted core), which sets the precharge_ramp figure of 3.48 mV against 20 mV.
