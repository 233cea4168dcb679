# Open-loop distortion bench rails its output

## Failure
The first open-loop runs of lna_core read HD2 of -5 to -19 dBc, with OUT resting at VDD.

## Cause
Two things moved the DC point while the 5 MHz drive ran. A servo slow enough to leave 5 MHz alone (1 GOhm and 1 uF) cannot correct the input pair's rectified offset, which the open-loop DC gain carries to a rail. A simple RC servo between the two gives a double integrator with the OTA and rings at about 0.5 MHz. Separately, the drive was referred to VMID, whose 500 kOhm the input pair's nonlinear gate charge pumped up by 0.1 V.

## Fix
The servo is lag-lead (1.6 MOhm, then 1.6 kOhm with 1 nF to VSS), so it keeps a gain of 0.001 above 100 kHz and crosses over at about 200 kHz with about 60 deg of margin. Its pole and zero leave a slow tail that still moved the peaks by 0.1 V within the record after 24 periods, so the record starts after 92 periods. At 5 MHz it takes 0.035 of loop gain, which lowers each harmonic by about 0.3 dB. The drive is referred to its own mid-supply source. The feedback network still loads OUT through its own VMID.
