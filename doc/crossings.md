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

| Corner | gain at 5 MHz (dB) | band (kHz to MHz) | noise (nV/rtHz) | phase margin (deg) | least saturation margin (mV) | Iq per IREF | settling after the dip (us) | dip offset (mV) |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 15.12 | 13.97 to 54.4 | 3.63 | 64.4 | 146 | 34.9 | 0.038 | 3.1 |
| ss_hot_bcs | 15.13 | 13.97 to 46.3 | 3.98 | 63.0 | 120 | 33.8 | 0.066 | 5.0 |
| ss_cold_bcs | 15.12 | 11.48 to 54.2 | 3.15 | 63.7 | 118 | 33.6 | 0.097 | 4.0 |
| ff_hot_wcs | 15.06 | 6.86 to 41.0 | 3.55 | 71.0 | 117 | 37.9 | 0.251 | 0.8 |
| ff_cold_wcs | 15.07 | 5.63 to 47.0 | 2.82 | 72.7 | 157 | 38.2 | 0.262 | 1.6 |
| tt_hot_bcs | 15.12 | 13.97 to 50.3 | 3.79 | 64.3 | 143 | 36.0 | 0.055 | 2.8 |
| ss_cold_high | 15.06 | 5.63 to 40.9 | 3.08 | 70.5 | 123 | 37.3 | 0.263 | 3.4 |
| sf_hot | 15.10 | 9.43 to 44.6 | 3.72 | 66.3 | 140 | 34.1 | 0.064 | 1.5 |
| sf_cold | 15.09 | 7.75 to 51.2 | 2.95 | 68.6 | 140 | 37.5 | 0.095 | 1.4 |
| fs_hot | 15.09 | 9.43 to 43.6 | 3.78 | 66.6 | 138 | 34.5 | 0.063 | 2.3 |
| fs_cold | 15.09 | 7.75 to 49.9 | 2.99 | 69.0 | 141 | 38.0 | 0.096 | 2.9 |

Bias settling was 0.003 us after the 10 us ramp at every crossing, OUT did not ring during the ramp (ripple 0 mV), and INP and OUT were within 4.1 mV of VMID 5 us after the ramp.
The test step error over 12 mismatch samples was 0.44 to 0.50 % at sf_hot, 0.54 to 0.60 % at sf_cold, 0.44 to 0.50 % at fs_hot and 0.54 to 0.60 % at fs_cold.
Every figure meets the specification's limit or the project's own row at every crossing, and the least saturation margin, taken at rest and under 1.8 Vpp at 5 MHz, is at least 116 mV.

The first run of these crossings, before the mends in doc/notes/crossing_margin.md and doc/notes/dip_inp_settling.md, missed in three ways: saturation margins of 45 mV (Msink2, ss_hot_bcs), 61 mV (Mcasn2, ff_hot_low) and -33 mV (Mcasn2, ff_cold_wcs); operating points at ff_hot_wcs that needed ngspice's transient fallback; and INP 23.0 and 29.6 mV from VMID after the supply dip at tt_hot_bcs and ss_hot_bcs.
