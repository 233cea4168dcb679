# Ringing after HOLD's release at ff_hot_low

## Failure
On a 1 ms ramp at the crossing ff_hot_low (startup bench, extracted core) HOLD releases at 1.518 V. OUT falls from VDD to VSS, stays there for about 0.4 us and rises to VDD/2 with dips of 56 and 12 mV, and ramp_ripple reads 57.6 mV against 20 mV.

## Cause
The loop has little or no phase margin at the supply where HOLD lets the tail on. Tian's loop (loop bench, extracted core, HOLD released and WAKE low in every operating point below) gives:

| Corner | VDD (V) | Loop gain at 100 kHz (dB) | Phase margin (deg) |
|---|---|---|---|
| ff_hot_low | 1.518 | -8.1 | no crossover, OUT 115 mV from VMID |
| ff_hot_low | 1.6 | 28.8 | -50.9, with OUT at VDD |
| ff_hot_low | 1.7 | | no operating point |
| ff_hot_low | 1.8 | 49.9 | 28.7 |
| ff_hot_low | 2.0 | 50.4 | 51.0 |
| ff_hot_low | 2.4 | 50.5 | 62.4 |
| ss_hot_bcs | 1.879 | 48.7 | 1.7, operating point not trusted (source stepping failed) |
| ss_hot_bcs | 2.0 | 48.8 | 28.4, operating point not trusted |
| ss_hot_bcs | 2.2 | 48.8 | 50.7 |

The dips are therefore the ring of a loop with under 30 degrees of margin, not a healthy settling, and ramp_ripple's measure (the largest swing repeated three times within 0.5 us) stays as it is. A measure that counted only longer rings would pass this one.

## Fix
None yet. HOLD must release where the loop has its margin, about 2.0 V at ff_hot_low, which a detector of three thresholds in series cannot do without passing 2.5 V at ss_cold (hold_detector_levels.md). With the detector as it is now, ff_hot_low releases at 1.586 V on a 1 ms ramp and ramp_ripple reads 27.9 mV (run final_x1m), and 1.727 V and 15.2 mV on a 10 us ramp (run final_x). The miss stands at ff_hot_low.
