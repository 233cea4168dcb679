# Supply current with IREF open

## Failure
With IREF open the start-up device held VBP1 low and every PMOS source conducted fully. The core drew 8.67 mA at ff_cold against its operating 2.85 mA (schematic, 10 us ramp). Once the start-up device was gated and VBP1 held at VDDB, the macro still drew 4.7 mA at tt, 1.85 times its operating current.

## Cause
With every bias off, GP and GN were held by leakage alone and settled where both output devices conducted.

## Fix
Miref_det against Miref_pu detects IREF from 2.6 to 4.5 uA over the corners and drives NOREF and its inverse REFOK. While IREF is missing, Mstart_en keeps the start-up device from VBP1, Mbp1_off (a 0.5 um by 20 um device of about a microampere, weak so that the start-up device wins on the way to the operating point) holds VBP1 at VDDB, and in ota_ab Mclamp_p holds GP at VDD and Mclamp_n holds GN at VSS. The replicas and floating sources are off in that state too, so the clamps fight nothing. HOLD stays asserted because RDY stays low.

With IREF open the macro now draws 0.53 to 0.82 mA, 0.24 to 0.29 times its operating current (extracted, own row iref_open_current). Nearly all of it is the fast divider in wake, which WAKE keeps on while RDY is low. When IREF arrives 50 us after PWR_OK, every bias current is within 1 % after 0.51 to 0.78 us and OUT is within 4.1 mV of VMID 5 us later (own rows late_iref_settle and late_iref_offset).

Clamping GP and GN while HOLD is asserted was not used. During a normal ramp the floating sources are biased, and both gates at the rails would push milliamperes through them.

In the IREF-open state the first stage's TAIL, FL and FR and the middle nodes DM and NA of bias's off cascode stacks are still held only by weak-inversion and junction currents, at 0 to 1.1 V. No current path depends on them.
