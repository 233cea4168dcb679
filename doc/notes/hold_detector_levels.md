# HOLD asserted inside the starved loop's ring

## Failure
On a slow fall of the supply to 1.0 V (startup bench, 60 us from full supply, PWR_OK low below 2.7 V, extracted core) OUT rang with swings of 272 mV at ss_hot, and fall_ripple read 272.3 mV against 20 mV. HOLD was asserted only at 1.713 V there, while the loop with HOLD defeated rings from 1.774 V down.

With tests/faults/hold_defeated.patch applied to a copy, the same fall shows where the starved loop rings (highest and lowest supply of swings of at least 20 mV repeated three times within 0.5 us):

| Corner | Ring (V) | Corner | Ring (V) |
|---|---|---|---|
| tt | 1.733 to 1.618 | ss_cold_bcs | 1.871 to 1.710 |
| ss_hot | 1.774 to 1.665 | ss_cold_high | 1.870 to 1.722 |
| ss_cold | 1.875 to 1.713 | ss_hot_bcs | 1.764 to 1.661 |
| ff_cold | 1.636 to 1.549 | tt_hot_bcs | 1.630 to 1.599 |
| ff_cold_wcs | 1.642 to 1.558 | sf_hot | 1.640 to 1.575 |
| fs_cold | 1.753 to 1.642 | sf_cold | 1.757 to 1.610 |
| fs_hot | 1.636 to 1.601 | ff_hot_low | no ring |

ff_hot_wcs found no operating point.

## Cause
The detector is three diodes in series (two PMOS, one NMOS) in weak inversion, mirrored against a long PMOS pull-up. Each diode's VGS falls by about 1.7 mV/K at its small current, so the level falls by about 5.2 mV/K, 0.44 V from 0 to 85 C, while the ring moves by only 0.1 V. The process moves both by about 0.35 V. The assert level (the trip without the hysteresis device) therefore fell under the ring at ss_hot, and it could not simply be raised, because ss_cold's release on a 10 us ramp was already at 2.40 V against the 2.5 V limit of hold_release.

## Attempts
Attempts 1 and 2 were run on the detector alone (schematic, with its pull-up, hysteresis device, inverter and HOLD driver), the supply ramped from 0 to 3.6 V in 200 us and back, at the corners and crossings. Today's detector gives 1.525 to 2.328 V (release) and 1.376 to 2.209 V (assert) there, and 2.384 V at ss_cold on a 10 us ramp.

1. Two diodes (PMOS and NMOS, 0.5/10 um each) in moderate inversion, mirror 1.8 to 1.9/10 um, Mdet_hys 0.5/100 to 0.5/200 um: the release spans 1.669 to 2.289 V (1.9/10 um) or 1.783 to 2.428 V (1.8/10 um), 3.5 to 5.2 uA at 3.6 V. The spread falls from 0.80 to about 0.62 V, since VGS is nearer its zero-temperature-coefficient point, but the stack and the pull-up then both grow with about the square of the supply, so the comparison is soft and DET lags. ss_cold releases at 2.57 to 2.59 V on a 10 us ramp. Not kept.
2. As 1 with every device four fingers wide, 16.6 to 17.2 uA at 3.6 V: ss_cold 2.390 V and ff_hot_low 1.748 V at 200 us, but 2.542 V at ss_cold on a 10 us ramp. Not kept.
3. Today's stack with the mirror cut from 3.5 to 2.4 times Mdet_n (Mdet_sw 9.5/2 um) and Mdet_hys lengthened from 36 to 60 um. A smaller mirror ratio raises every level by a few times n UT ln(ratio), which grows with temperature, so hot corners rise a little more than cold ones. The longer Mdet_hys takes 0.02 to 0.04 V off the hysteresis, so the release on a 10 us ramp at ss_cold stays under 2.5 V. Kept.

## Result
Startup bench on the extracted core with attempt 3, run final_startup:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| release, 10 us ramp (V) | 2.203 | 2.084 | 2.485 | 2.145 |
| release, 1 ms ramp (V) | 2.091 | 1.951 | 2.390 | 2.038 |
| assert on the slow fall (V) | 1.977 | 1.817 | 2.283 | 1.930 |
| assert above the ring top (V) | 0.244 | 0.043 | 0.408 | 0.294 |
| fall_ripple (mV) | 0 | 0 | 0 | 0 |

At the crossings (run final_x, 10 us ramp and slow fall) fall_ripple reads 0 everywhere but sf_hot, where HOLD is asserted at 1.614 V, under its ring top of 1.640 V, and OUT swings by 198.8 mV. The assert levels sit 0.005 V (tt_hot_bcs), 0.025 V (fs_hot) and 0.053 V (ss_hot_bcs) above their ring tops, and 0.29 to 0.41 V at the cold crossings. The release on the 10 us ramp reads 1.727 V at ff_hot_low, 1.881 V at sf_hot and 2.496 V at ss_cold_high. ff_hot_wcs found no operating point.

The assert level is above the ring at every corner, but at ss_hot only by 0.043 V, short of the 0.1 V aimed at, and ss_cold's release on a 10 us ramp is 15 mV under the 2.5 V limit. Both ends are held by the same threshold stack, so a detector with a level that does not come from thresholds (a PTAT current into a resistor of several hundred kOhm, or a bandgap cell) is needed to gain margin on both. The detector draws the same current as before, and lna_core grows from 84,710 to 84,846 um2.
