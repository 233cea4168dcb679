# Crossings

Each block's shortest benches were run once, outside CI, at the crossings that the specification's ranges allow, with lna_core extracted (fingers merged) and the rest of the macro as schematics:

```
crossings/run.sh        # signoff sim crossings/crossings.toml BENCH -j 8, for ac, noise, loop, margin, startup; teststep with 12 samples at sf and fs
```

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

| Corner | gain at 5 MHz (dB) | band (kHz to MHz) | noise (nV/rtHz) | phase margin (deg) | least saturation margin (mV) | Iq per IREF | dip offset (mV) |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 15.12 | 13.97 to 54.1 | 3.46 | 64.9 | 61 (Mcasn2) | 35.0 | 19.9 |
| ss_hot_bcs | 15.12 | 13.97 to 46.0 | 3.77 | 63.7 | 45 (Msink2) | 34.2 | 29.6 |
| ss_cold_bcs | 15.12 | 11.48 to 54.2 | 3.00 | 64.2 | 74 | 33.6 | 13.8 |
| ff_hot_wcs | 15.06 | 6.86 to 41.2 | 3.39 | no trusted operating point | no trusted operating point | | no trusted operating point |
| ff_cold_wcs | 15.07 | 5.63 to 47.4 | 2.71 | 72.7 | -33 (Mcasn2) | 37.7 | 5.0 |
| tt_hot_bcs | 15.12 | 13.97 to 50.0 | 3.60 | 64.9 | 75 (Msink2) | 36.1 | 23.0 |
| ss_cold_high | 15.06 | 5.63 to 41.0 | 2.94 | 70.8 | 133 | 36.9 | 5.0 |
| sf_hot | 15.10 | 9.43 to 44.4 | 3.55 | 66.7 | 66 (Mcasp1) | 34.1 | 17.9 |
| sf_cold | 15.09 | 7.75 to 51.3 | 2.82 | 69.0 | 135 | 37.1 | 9.4 |
| fs_hot | 15.09 | 9.43 to 43.4 | 3.59 | 67.1 | 69 (Mcasn2) | 34.6 | 13.5 |
| fs_cold | 15.09 | 7.75 to 49.9 | 2.86 | 69.4 | 122 | 37.7 | 6.5 |

Bias settling was 0.003 us after the 10 us ramp and at most 0.19 us after the dip at every crossing that ran, and OUT did not ring during the ramp (ripple 0 mV).
The test step error over 12 mismatch samples was 0.44 to 0.52 % at sf_hot, 0.53 to 0.61 % at sf_cold, 0.44 to 0.51 % at fs_hot and 0.53 to 0.61 % at fs_cold.

Gain, band, noise, phase margin, bias settling and the test step meet the specification's limits at every crossing that ran.
Three things miss:

- At ff_hot_wcs (ff, 85 C, 3.6 V, wcs passives) the operating point of the loop, margin and startup benches needed ngspice's transient fallback, so their runs are void. The ac and noise benches converged there.
- The saturation margin falls below 100 mV at every hot crossing and at ff with wcs passives. The GN side stacks the sinks' degeneration (0.29 V at tt, in proportion to the rppd corner), the sinks' and Mcasn2's saturation voltages under the output NMOS's VGS, which falls with temperature and in the fast corners; the top mirror's drain drop is set by Rcasp alone. Resistor-set shifts do not follow the transistors, so one end of the passives' range squeezes each stack.
- INP and OUT are 23.0 and 29.6 mV from VMID 5 us after the supply dip at tt_hot_bcs and ss_hot_bcs, against the 20 mV of the own row dip_offset. VMID is still settling through its slow divider after WAKE falls.

Three attempts on the margin are recorded in doc/notes/headroom_repairs.md and doc/notes/crossing_margin.md. The misses are listed in signoff/pending.
