# Crossings

The macro is held to its limits at the four corners of the sign-off. Each block's shortest benches were also run once, outside CI, at the crossings that the specification's ranges allow, with lna_core extracted (fingers merged, well capacitance and resistor bodies included) and fbnet, testsw, vmid and wake as schematics.

```
make netlist layout extract model
crossings/run.sh        # signoff sim crossings/crossings.toml BENCH -j 3
```

crossings/run.sh runs ac, noise, loop, margin and soa at every crossing, the startup bench at its default 10 us ramp (which carries the dip, the droop, the slow fall for HOLD's levels, IREF open and late IREF) and again at 1 us and 1 ms ramps, and teststep with 12 mismatch samples at the sf and fs crossings.

The figures below come from one pass of those commands on this tree (commit b68c951 for the design), except that the default startup run, its 1 ms ramps and the four teststep runs were made again after a bench fix (the dip decks, and the output stage's band of the operating-point check), with the same commands and `--at tramp=1m` for the 1 ms ramps. Every bench starts from the shared seed, and every crossing now has its operating point, ff_hot_wcs included.

The crossings were not run again after the benches' steps changed (commit 815d47b: soa's fine-step windows, margin at 1 ns, the startup bench's ramps paused at VDD = 1.0 V and its late-IREF and IREF-open runs before the period that is read). At the four sign-off corners those changes moved soa_terminal by at most 2 mV (3.091 to 3.093 V at ss_cold), the least saturation margin by under 0.01 mV and the late-IREF offset by 0.01 mV, and no other figure of these benches at its printed digit; the figures below are from the runs before them.

| Corner | Process | Supply (V) | Temperature (C) | Passives | IREF (uA) |
|---|---|---|---|---|---|
| ff_hot_low | ff | 3.0 | 85 | bcs | 22 |
| ss_hot_bcs | ss | 3.0 | 85 | bcs | 18 |
| ss_cold_bcs | ss | 3.0 | 0 | bcs | 18 |
| ff_hot_wcs | ff | 3.6 | 85 | wcs | 22 |
| ff_cold_wcs | ff | 3.6 | 0 | wcs | 22 |
| tt_hot_bcs | tt | 3.3 | 85 | bcs | 20 |
| ss_cold_high | ss | 3.6 | 0 | wcs | 18 |
| sf_hot, fs_hot | sf, fs | 3.0 | 85 | typical | 20 |
| sf_cold, fs_cold | sf, fs | 3.6 | 0 | typical | 20 |

## Results

A figure that misses its limit is marked with an asterisk.

| Corner | Gain at 5 MHz (dB) | Band (kHz to MHz) | Noise at 5 MHz (nV/rtHz) | Phase margin (deg) | Least saturation margin (mV) | Iq per IREF |
|---|---|---|---|---|---|---|
| Limit | 14.5 to 15.5 | at most 20, at least 15 | at most 5 (stretch 4) | at least 55 | at least 100 | 31.5 to 42 |
| ff_hot_low | 15.12 | 13.23 to 54.2 | 3.63 | 64.2 | 146 | 34.9 |
| ss_hot_bcs | 15.13 | 13.24 to 46.2 | 3.98 | 62.8 | 120 | 33.8 |
| ss_cold_bcs | 15.12 | 10.88 to 54.0 | 3.15 | 63.5 | 118 | 33.5 |
| ff_hot_wcs | 15.06 | 6.50 to 40.8 | 3.55 | 70.8 | 116 | 37.9 |
| ff_cold_wcs | 15.07 | 5.34 to 46.9 | 2.82 | 72.6 | 157 | 38.2 |
| tt_hot_bcs | 15.12 | 13.23 to 50.1 | 3.79 | 64.1 | 143 | 36.0 |
| ss_cold_high | 15.06 | 5.34 to 40.8 | 3.08 | 70.3 | 122 | 37.2 |
| sf_hot | 15.10 | 8.93 to 44.4 | 3.72 | 66.1 | 140 | 34.1 |
| sf_cold | 15.09 | 7.34 to 51.0 | 2.95 | 68.5 | 139 | 37.5 |
| fs_hot | 15.09 | 8.93 to 43.4 | 3.78 | 66.5 | 138 | 34.5 |
| fs_cold | 15.09 | 7.34 to 49.7 | 2.99 | 68.9 | 141 | 38.0 |

The startup bench gives the following. The own rows hold the settling at all three ramps, the ripple and the release level at 10 us and 1 ms, the fall's ripple and the seed at the 10 us ramp; the 1 us release is printed only.

| Corner | Bias settling, 1 us, 10 us, 1 ms (us) | OUT ripple, 10 us, 1 ms (mV) | HOLD release, 1 us, 10 us, 1 ms (V) | Fall ripple (mV) | HOLD asserted (V) | Seed against ramp end (mV, %) | Settling after the dip (us) | Offset after the dip (mV) | OUT after the droop (mV) | IREF open, per operating current | Settling after late IREF (us) | OUT after late IREF (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Limit | at most 2 | at most 20 | 1.8 to 2.5 | at most 20 | none | at most 5, at most 1 | at most 2 | at most 20 | at most 20 | at most 1 | at most 2 | at most 20 |
| ff_hot_low | 0.077, 0.003, 0.003 | 15.2, 28.5* | 1.960, 1.727*, 1.586* | 0.0 | 1.451 | 4.59, 0.011 | 0.041 | 2.4 | 6.2 | 0.23 | 0.50 | 2.8 |
| ss_hot_bcs | 0.087, 0.004, 0.004 | 8.6, 0.0 | 2.246, 2.084, 1.951 | 0.0 | 1.817 | 1.47, 0.002 | 0.060 | 4.3 | 6.2 | 0.29 | 0.57 | 5.2 |
| ss_cold_bcs | 0.084, 0.004, 0.004 | 0.0, 0.0 | 2.747, 2.485, 2.390 | 0.0 | 2.283 | 3.44, 0.012 | 0.068 | 3.1 | 5.4 | 0.32 | 0.57 | 4.1 |
| ff_hot_wcs | 0.310, 0.003, 0.003 | 0.0, 0.0 | 2.076, 1.743*, 1.587* | 0.0 | 1.442 | 4.73, 0.012 | 0.244 | 0.5 | 3.5 | 0.23 | 0.68 | 0.9 |
| ff_cold_wcs | 0.319, 0.003, 0.003 | 0.0, 0.0 | 2.378, 2.145, 2.038 | 0.0 | 1.930 | 2.06, 0.003 | 0.256 | 0.7 | 3.0 | 0.24 | 0.67 | 0.8 |
| tt_hot_bcs | 0.081, 0.003, 0.004 | 6.1, 6.4 | 2.123, 1.916, 1.773* | 0.0 | 1.635 | 3.52, 0.008 | 0.058 | 2.5 | 6.1 | 0.28 | 0.53 | 3.3 |
| ss_cold_high | 0.346, 0.003, 0.003 | 38.6*, 0.0 | 2.773, 2.496, 2.391 | 0.0 | 2.278 | 3.65, 0.016 | 0.261 | 1.8 | 3.0 | 0.32 | 0.74 | 2.0 |
| sf_hot | 0.243, 0.004, 0.004 | 19.4, 0.0 | 2.052, 1.881, 1.747* | 200.8* | 1.614 | 5.25*, 0.010 | 0.070 | 2.1 | 4.7 | 0.24 | 0.64 | 3.1 |
| sf_cold | 0.248, 0.003, 0.003 | 0.0, 0.0 | 2.555, 2.295, 2.190 | 0.0 | 2.080 | 2.82, 0.006 | 0.096 | 1.1 | 3.9 | 0.30 | 0.63 | 1.6 |
| fs_hot | 0.239, 0.004, 0.004 | 11.3, 0.0 | 2.087, 1.933, 1.795* | 0.0 | 1.661 | 1.34, 0.002 | 0.069 | 1.6 | 4.6 | 0.23 | 0.61 | 2.7 |
| fs_cold | 0.247, 0.003, 0.003 | 0.0, 0.0 | 2.608, 2.349, 2.242 | 0.0 | 2.131 | 2.42, 0.011 | 0.096 | 1.2 | 3.9 | 0.29 | 0.61 | 1.6 |

The droop row is held at ss_hot and ss_cold only. The figures at the other crossings are given for comparison.

The soa bench covers power-up with a dip to 1.0 V, the tester's sequence with TEST_EN glitches of 0.1 and 0.5 us, and a burst 10 times full scale. The worst node is the core's tail above VDD at most crossings, IREF at ff_hot_low and sf_hot, and wake's DELB at ff_hot_wcs.

| Corner | Largest terminal voltage (V) | Largest excursion past a rail (V) |
|---|---|---|
| Limit | at most 3.8 | at most 0.5 |
| ff_hot_low | 3.083 | 0.126 |
| ss_hot_bcs | 3.090 | 0.211 |
| ss_cold_bcs | 3.100 | 0.376 |
| ff_hot_wcs | 3.710 | 0.133 |
| ff_cold_wcs | 3.713 | 0.173 |
| tt_hot_bcs | 3.388 | 0.105 |
| ss_cold_high | 3.703 | 0.392 |
| sf_hot | 3.090 | 0.157 |
| sf_cold | 3.704 | 0.246 |
| fs_hot | 3.089 | 0.128 |
| fs_cold | 3.712 | 0.309 |

The test step error over 12 mismatch samples is 0.443 to 0.519 % at sf_hot, 0.535 to 0.612 % at sf_cold, 0.444 to 0.520 % at fs_hot and 0.537 to 0.614 % at fs_cold, against -5 to 5 %, with every sample converged.

## HOLD-defeated ring tops

The assert level must lie at least 0.1 V above the supply at which the loop, with HOLD defeated, still rings on a slow fall. The tops were measured once with tests/faults/hold_defeated.patch on a scratch copy (startup bench, slow fall to 1.0 V): 1.733 V at tt, 1.774 V at ss_hot, 1.875 V at ss_cold, 1.636 V at ff_cold, 1.640 V at sf_hot, 1.630 V at tt_hot_bcs and 1.764 V at ss_hot_bcs, and no ring at ff_hot_low. Against the assert levels above, the margin is 0.24, 0.04, 0.41 and 0.29 V at the four corners, 0.01 V at tt_hot_bcs and 0.05 V at ss_hot_bcs, and -0.03 V at sf_hot.

## Misses

1. hold_release misses its 1.8 V floor at the hot fast crossings: 1.727 V (10 us) and 1.586 V (1 ms) at ff_hot_low, 1.743 and 1.587 V at ff_hot_wcs, and 1.773 V (tt_hot_bcs), 1.747 V (sf_hot) and 1.795 V (fs_hot) on the 1 ms ramp. The detector is three thresholds in series and moves about 5 mV/K. Three detector attempts are recorded in doc/notes/hold_detector_levels.md, and a flat level needs a reference that does not come from thresholds.
2. ramp_ripple reads 28.5 mV on the 1 ms ramp at ff_hot_low. Tian's loop at the release supply has no crossover at 1.52 V and 28.7 deg at 1.8 V there (doc/notes/release_loop_margin.md), so the dips after the release are the ring of a loop with too little margin, and the measure is kept. At ss_cold_high the 10 us ramp reads 38.6 mV: OUT has one notch at 3.6 us (VDD near 1.3 V, HOLD still high) followed by a slow dip of 0.1 V, with no sustained ringing; its cause was not found.
3. fall_ripple reads 200.8 mV at sf_hot, where HOLD asserts at 1.614 V, under the 1.640 V top of the HOLD-defeated ring. The 0.1 V margin is also missed at ss_hot (0.04 V, a corner of the sign-off, where fall_ripple still reads 0), tt_hot_bcs and ss_hot_bcs.
4. The seeded operating point lies 5.25 mV from the end of the 10 us ramp at sf_hot, against 5 mV, because VMID has not yet decayed from the step it takes when WAKE releases the fast divider (doc/notes/seed_match_sf_hot.md).

Every other figure meets its limit at every crossing. The stretch noise goal of 4 nV/rtHz is met everywhere, most narrowly at ss_hot_bcs (3.98).

## What was not run

The ramp, thd, power, echo, powerup, mode, testecho, toggle, psrr, overload and model benches were not run at the crossings.
