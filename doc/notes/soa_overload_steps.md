# soa and overload runs at their fine step from end to end

## Failure
The soa bench took 114 to 151 s of analysis a corner and the overload bench 76 to 91 s (signoff sim at the four corners, extracted core, other work on the machine). Both ran one largest step for the whole run: soa's overload sequence 9 us at 0.5 ns, although every peak of that sequence lies in the burst, its power-up and tester's sequences their supply ramps and settled stretches at 5 ns, and the overload bench its burst and its last 1.5 us at 0.5 ns, where nothing is read.

## Cause
ngspice's tran takes one tmax for the whole run.

## Fix
Each run is one transient that is paused and resumed at the edges of its windows, as in the split of the distortion runs (the note "CI five times longer in one step"): inside a window the step is the tran line's own, between windows nostepsizelimit is set and the truncation error alone limits the step. soa::windows writes these lines for the soa sequences.

| Run | Fine step | Windows |
|---|---|---|
| soa power-up | 5 ns | 9.5 to 13 us (PWR_OK and WAKE), 0.5 us before the dip to 1.5 us after its bottom, 0.5 us before the supply's return to 3 us after PWR_OK |
| soa tester's sequence | 5 ns | from 9.5 us to the end |
| soa overload | 0.5 ns | from the start to 3 us (the burst and OUT's last swings to the rails) |
| overload bench | 1 ns | 0 to 0.15 us, 2.4 to 4 us (recovery), 6.6 to 7.6 us (the echo's read period) |

Figures before and after, from `signoff sim signoff/cowrie_echo.toml soa` and `... overload` with `--corner tt,ss_hot,ss_cold,ff_cold -j 1` (extracted core):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| soa terminal_v (V) | 3.398, 3.398 | 3.117, 3.117 | 3.091, 3.093 | 3.702, 3.702 |
| soa excursion_v (V) | 0.222, 0.222 | 0.219, 0.219 | 0.380, 0.380 | 0.159, 0.159 |
| overload recovery_us | 0.9260, 0.9264 | 0.9314, 0.9319 | 0.9290, 0.9294 | 1.0069, 1.0079 |
| overload gain_db | 15.0902, 15.0902 | 15.0654, 15.0654 | 15.0686, 15.0684 | 15.1114, 15.1110 |
| overload baseline_mv | 1.723, 1.718 | 0.246, 0.282 | 0.573, 0.525 | 3.970, 4.067 |

The same runs took 72 to 89 s a corner for soa (554 s over the four corners before, 318 s after) and 44 to 52 s for the overload bench (343 s before, 192 s after). The accepted time points fell from about 7,900 to 4,200 in the power-up sequence, 5,900 to 4,300 in the tester's sequence, 19,200 to 8,300 in the overload sequence and 19,200 to 7,200 in the overload bench.

No figure moved by more than 1 % of its distance to its limit. The largest share is the baseline at ff_cold (0.097 mV against 0.16 mV), which follows the state that the free-stepped burst leaves on the slow nodes. In the soa overload sequence each of its 582 measures agrees with the 0.5 ns run within 1 nV. The largest change of any soa measure is 14 mV on a peak of 1.07 V (fold node FR to VSS during the ramp at ff_cold), far below every bound. Overlaid waveforms before and after show no difference at plot scale: the power-up sequence at ss_cold (the tail and the bias detector against VDD, IREF, OUT), the tester's sequence at ff_cold and ss_cold (EF, ER, PRE, OUT, INN), the overload sequence at ff_cold (OUT, INP, HOLD, GP, the tail) and the overload bench at ff_cold (OUT against VMID through the recovery and the echo).

Three things were met on the way.
- The overload bench stopped with "timestep too small" at 82 ns, before the burst, when the step was left free from the start. It keeps 1 ns for the first 0.15 us.
- ngspice numbers its stops after the save entries made before them, so `delete 1` removed nothing and the run stayed at the free step after its first pause, with 5,466 time points where the fine window alone needs 10,400. Each pause therefore deletes all and sets the next stop.
- At ff_cold the overload bench's recovery rests on a ring of OUT that peaks 21.5 mV from VMID at 3.49 us, just outside the 20 mV band. A step that lowered that peak by 1.5 mV would move the recovery by about 0.15 us to the crossing before it. The recovery window keeps a fine step for this reason.
