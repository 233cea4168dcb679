# Crossings

The macro is held to its limits at the four corners of the sign-off. Each block's shortest benches were also run once, outside CI, at the crossings that the specification's ranges allow, with lna_core extracted (fingers merged, well capacitance and resistor bodies included) and fbnet, testsw, vmid and wake as schematics.

```
make netlist layout extract model
crossings/run.sh        # signoff sim crossings/crossings.toml BENCH -j 3
```

crossings/run.sh runs ac, noise, loop, margin and soa at every crossing, the startup bench at its default 10 us ramp (which carries the dip, the droop, the slow fall for HOLD's levels, IREF open and late IREF) and again at 1 us and 1 ms ramps, and teststep with 12 mismatch samples at the sf and fs crossings.

The figures below come from one pass of those commands on this tree, except that the 1 us and 1 ms startup runs were made with `--at tramp=1u,10u,1m` in one call (their 10 us figures agree with the plain run).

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

A figure that misses its limit is marked with an asterisk. "no op" means that the bench stopped because ngspice found no operating point.

| Corner | Gain at 5 MHz (dB) | Band (kHz to MHz) | Noise at 5 MHz (nV/rtHz) | Phase margin (deg) | Least saturation margin (mV) | Iq per IREF |
|---|---|---|---|---|---|---|
| Limit | 14.5 to 15.5 | at most 20, at least 15 | at most 5 (stretch 4) | at least 55 | at least 100 | 31.5 to 42 |
| ff_hot_low | 15.12 | 13.23 to 54.2 | 3.63 | 64.2 | 146 | 34.9 |
| ss_hot_bcs | 15.13 | 13.23 to 46.2 | 3.98 | 62.8 | 121 | 33.8 |
| ss_cold_bcs | 15.12 | 10.88 to 54.0 | 3.15 | 63.5 | 119 | 33.5 |
| ff_hot_wcs | no op* | no op* | no op* | no op* | no op* | no op* |
| ff_cold_wcs | 15.06 | 5.34 to 46.9 | 2.82 | 72.6 | 157 | 38.2 |
| tt_hot_bcs | 15.12 | 13.23 to 50.1 | 3.79 | 64.1 | 143 | 36.0 |
| ss_cold_high | 15.06 | 5.34 to 40.8 | 3.08 | 70.3 | 122 | 37.2 |
| sf_hot | 15.10 | 8.93 to 44.4 | 3.72 | 66.1 | 141 | 34.1 |
| sf_cold | 15.09 | 7.34 to 51.1 | 2.95 | 68.5 | 139 | 37.5 |
| fs_hot | 15.09 | 8.93 to 43.4 | 3.78 | 66.5 | no op* | no op* |
| fs_cold | 15.09 | 7.34 to 49.8 | 2.99 | 68.9 | 142 | 38.0 |

The startup bench gives the following, with the ramps in the order 1 us, 10 us and 1 ms. The own rows hold the settling at all three ramps, the ripple and the release level at 10 us and 1 ms.

| Corner | Bias settling (us) | OUT ripple (mV) | HOLD release (V) | Settling after the dip (us) | Offset after the dip (mV) | OUT after the droop (mV) | HOLD asserted (V), hysteresis (V) | Supply current with IREF open, per operating current | Settling after late IREF (us) | OUT after late IREF (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | at most 2 | at most 20 | 1.8 to 2.5 | at most 2 | at most 20 | at most 20 | none | at most 1 | at most 2 | at most 20 |
| ff_hot_low | 0.077, 0.003, 0.003 | 13.2, 56.3* | 2.32, 1.69*, 1.52* | 0.041 | 2.2 | 6.2 | not asserted above 1.5 V | 0.23 | 0.53 | 3.1 |
| ss_hot_bcs | 0.086, 0.004, 0.004 | 6.3, 21.5* | 2.57, 2.04, 1.88 | 0.060 | 4.3 | 6.2 | 1.72, 0.19 | 0.29 | 0.62 | 5.3 |
| ss_cold_bcs | 0.193, 0.004, 0.004 | 0, 0 | 2.85, 2.43, 2.32 | 0.067 | 3.0 | 5.4 | 2.20, 0.14 | 0.32 | 0.60 | 4.0 |
| ff_hot_wcs | no op* | no op* | no op* | no op* | no op* | no op* | no op | no op* | no op* | no op* |
| ff_cold_wcs | 0.320, 0.003, 0.003 | 0, 0 | 2.55, 2.10, 1.98 | 0.256 | 0.8 | 3.0 | 1.85, 0.15 | 0.24 | 0.67 | 0.8 |
| tt_hot_bcs | 0.082, 0.003, 0.004 | 0, 24.0* | 2.51, 1.88, 1.70* | 0.058 | 2.3 | 6.1 | 1.53, 0.20 | 0.28 | 0.56 | 3.6 |
| ss_cold_high | 0.345, 0.003, 0.004 | 15.5, 0 | 2.91, 2.44, 2.32 | 0.261 | 1.9 | 3.0 | 2.19, 0.15 | 0.32 | 0.75 | 2.0 |
| sf_hot | 0.243, 0.004, 0.004 | 18.1, 0 | 2.44, 1.85, 1.68* | 0.069 | 2.2 | 4.7 | 1.51, 0.19 | 0.24 | 0.66 | 3.2 |
| sf_cold | 0.247, 0.003, 0.003 | 0, 0 | 2.72, 2.25, 2.13 | 0.095 | 1.2 | 3.9 | 2.00, 0.15 | 0.30 | 0.62 | 1.7 |
| fs_hot | 0.244, 0.004, 0.004 | 10.0, 0 | 2.43, 1.89, 1.73* | 0.068 | 1.7 | 4.6 | 1.56, 0.19 | 0.23 | 0.64 | 2.8 |
| fs_cold | 0.247, 0.003, 0.003 | 0, 0 | 2.75, 2.30, 2.18 | 0.096 | 1.3 | 3.9 | 2.05, 0.15 | 0.29 | 0.61 | 1.6 |

The droop row is held at ss_hot and ss_cold only. The figures at the other crossings are given for comparison.

The soa bench covers power-up with a dip to 1.0 V, the tester's sequence and a burst 10 times full scale.

| Corner | Largest terminal voltage (V) | Largest excursion past a rail (V) | Node of the worst excursion |
|---|---|---|---|
| Limit | at most 3.8 | at most 0.5 | |
| ff_hot_low | 3.152 | 0.544* | xwake.pstack, below VSS |
| ss_hot_bcs | 3.163 | 0.455 | xwake.pstack, below VSS |
| ss_cold_bcs | 3.134 | 0.374 | xcore.xfc_tail, above VDD |
| ff_hot_wcs | no op* | no op* | none |
| ff_cold_wcs | 3.763 | 0.458 | xwake.pstack, below VSS |
| tt_hot_bcs | 3.463 | 0.500 | xwake.pstack, below VSS |
| ss_cold_high | 3.766 | 0.391 | xcore.xfc_tail, above VDD |
| sf_hot | 3.164 | 0.522* | xwake.pstack, below VSS |
| sf_cold | 3.754 | 0.436 | xwake.pstack, below VSS |
| fs_hot | 3.155 | 0.502* | xwake.stack, above VDD |
| fs_cold | 3.757 | 0.427 | xwake.stack, above VDD |

The test step error over 12 mismatch samples was 0.444 to 0.497 % at sf_hot, 0.537 to 0.589 % at sf_cold (11 samples), 0.445 to 0.497 % at fs_hot and 0.539 to 0.591 % at fs_cold, against -5 to 5 %.

## Misses

1. ff_hot_wcs has no operating point with the extracted core, so every bench stops there. The circuit has one: a DC sweep of the supply reaches VMID and OUT at 1.798 V, and `op` converges from that solution. Gmin stepping fails because VMID is a 7 MOhm node, as described in doc/notes/ff_hot_wcs_operating_point.md. No small and safe design change was found, since only a stronger VMID divider converges and the 14 MOhm halves are needed for the droop. The same failure stopped the margin bench at fs_hot and the second operating point of teststep's sample 10 at sf_cold.
2. HOLD releases under 1.8 V on the 1 ms ramp at ff_hot_low (1.518 V), sf_hot (1.678 V), tt_hot_bcs (1.704 V) and fs_hot (1.726 V), and on the 10 us ramp at ff_hot_low (1.694 V). At the four corners of the sign-off the row holds (1.88 to 2.43 V in the sign-off runs, not repeated here).
3. The ramp ripple row reads 56.3 mV (ff_hot_low), 24.0 mV (tt_hot_bcs) and 21.5 mV (ss_hot_bcs) on the 1 ms ramp. This is not ringing. At HOLD's release OUT falls from near VDD to VSS, stays there for 0.4 us, and then rises to VMID in one damped recovery of about 0.6 us with two small dips on the way (at ff_hot_low 0.503 V to 0.447 V and 0.603 V to 0.591 V). The ripple measure reads the step from VSS and the first dip as alternating swings. Every cold crossing reads 0 mV on the 1 ms ramp.
4. The slow fall to 1.5 V does not assert HOLD at ff_hot_low, so its hysteresis there is not measured. HOLD is asserted at 1.51 to 1.56 V at sf_hot, fs_hot and tt_hot_bcs. This has no row of its own.
5. The soa excursion exceeds 0.5 V at ff_hot_low (0.544 V), sf_hot (0.522 V) and fs_hot (0.502 V), and reads 0.500 V at tt_hot_bcs (0.50005 V before rounding). The nodes are the floating stack nodes of wake's Schmitt trigger (PSTACK) and of its NAND (STACK) during the dip. When PWR_OK falls, PSTACK is left at a threshold above VSS with both of its PMOS off, and it then follows the n-well down with the 1 V/us fall of the supply to 0.54 V below VSS. STACK is left at VDD less a threshold (2.04 V at ff_hot_low) and sinks only to 1.51 V while the supply falls to 1.0 V. Both junctions stay reverse biased. The largest terminal voltage is 3.77 V (ss_cold_high), within 3.8 V.

Every other figure meets its limit at every crossing where the bench ran. The stretch noise goal of 4 nV/rtHz is met everywhere, most narrowly at ss_hot_bcs (3.98).

## What was not run

The ramp, thd, power, echo, powerup, mode, testecho, toggle, psrr, overload and model benches were not run at the crossings. No figure at ff_hot_wcs exists for any bench.
