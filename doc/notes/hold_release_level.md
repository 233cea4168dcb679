# HOLD released too close to the minimum supply

## Failure
On a 10 us ramp HOLD released the input tail at 2.38 V (ff_cold) to 2.73 V (ss_cold), only 0.27 V under the 3.0 V minimum supply, so a 0.3 V droop at transmit could switch the tail off with WAKE low. Swept slowly on the bias cell alone, the same detector released at 2.10 V (ss_hot) to 2.50 V (ss_cold).

## Cause
The detector's mirror drove Menable's 200 um gate directly against a pull-up of under a microampere, so HOLD lagged a 10 us ramp by 0.2 to 0.25 V. Its three diodes run in weak inversion, and their thresholds fall with temperature, which spreads the level by 0.4 V between ss_cold and ss_hot.

## Fix
Mdet_sw is 3.5 times Mdet_n, which lowers the level. DET now drives a skewed inverter and a NAND with RDY, so HOLD has a logic edge (its pull-down was later made stronger, hold_kick.md), and Mdet_hys adds a second pull-up while HOLD is asserted, which gives 0.14 to 0.18 V of hysteresis. On the extracted core the release lies at 1.88 V (ss_hot) to 2.32 V (ss_cold) on 1 ms ramps and 2.04 to 2.43 V on 10 us ramps, and HOLD is asserted again at 1.72 V (ss_hot) to 2.20 V (ss_cold) on a falling supply (startup bench, own row hold_release).

The first buffered version pulled HOLD low while the supply passed 0.6 to 0.9 V. Below one threshold the three-diode mirror, 80 times wider than the long pull-up, wins in weak inversion. The NAND with RDY keeps HOLD high until the bias loop conducts.

The sharper release edge made the extracted core fail to converge through the release in the ramp bench's 1 ms run at its 250 ns step ("timestep too small" at the release at tt, ss_hot and ff_cold). The ramp bench now keeps its step under 100 ns.

The temperature spread remains. The levels of the row span 1.88 to 2.43 V, which leaves 0.08 V to the 1.8 V limit and 0.07 V to the 2.5 V limit. With HOLD defeated the ringing (schematic, 100 us ramp) stops at 1.55 V (ff_cold), 1.65 V (tt), 1.73 V (ss_hot) and 1.85 V (ss_cold), so the re-assertion level at ss_hot sits at the top of that window and a slowly falling supply could ring there briefly with WAKE high. On 1 us ramps the release reads 2.54 to 2.83 V because the ramp outruns the detector, and the row holds the 10 us and 1 ms ramps only.

At the crossings (startup bench outside CI, extracted core, with the keeper) the hot corners fall under 1.8 V: on 1 ms ramps the release reads 1.518 V at ff_hot_low, 1.678 V at sf_hot, 1.704 V at tt_hot_bcs and 1.726 V at fs_hot, and 1.694 V at ff_hot_low on a 10 us ramp. On the slow fall to 1.5 V HOLD is asserted at 1.51 to 1.56 V at sf_hot, fs_hot and tt_hot_bcs and not at all at ff_hot_low. The cold crossings release at 1.98 to 2.44 V, and their ripple is 0 on 1 ms ramps and at most 15.5 mV on 10 us ramps (ss_cold_high, 3.6 to 4.1 us into the ramp, well before the release).

After the release OUT falls from near VDD to VSS, stays there for about 0.4 us and rises to VMID in one damped recovery of about 0.6 us, with two small dips on the way. The ramp ripple measure reads the rise from VSS and the first dip as alternating swings, so it gives 56.3 mV at ff_hot_low (the dip from 0.503 to 0.447 V), 24.0 mV at tt_hot_bcs and 21.5 mV at ss_hot_bcs on 1 ms ramps, and 13.2 mV at ff_hot_low on a 10 us ramp. None of these is sustained ringing. Mending the release level needs a detector with a smaller temperature coefficient than three thresholds in series.
