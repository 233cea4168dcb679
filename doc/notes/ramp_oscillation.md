# OUT oscillates during the supply ramp

## Failure
In the powerup run at tt and ss_hot, OUT rang at about 13 MHz with 0.2 to 0.4 Vpp while VDD passed 1.15 to 1.8 V with WAKE high. The same window stretched over about 200 us in a 1 ms ramp, and that ramp took 143 s to simulate because of it.

## Cause
Below about two thresholds plus a saturation voltage the class-AB stage cannot conduct on both sides. Its replica stacks starve, the floating current sources keep the folded branch current, and both output devices sit near cut-off (1 to 4 uA at 1.7 V, ss_hot). With the output devices off, the Miller capacitors pass the first stage's output to OUT without inversion, and the loop closed through Cf and the 10 kOhm precharge tie crosses unity at about 8 MHz with -56 deg of margin (Tian's loop gain at 1.7 V, ss_hot, WAKE high). The first stage's bias loop conducts from about 1.3 V, so the window is open from 1.3 V until the output stage wakes.

## Fix
A supply detector in bias (two PMOS and one NMOS diode in series, mirrored against a weak pull-up) drives HOLD high until VDDB passes 2.3 to 2.6 V over the corners, and HOLD opens a PMOS switch (Menable) in series with the input tail. Without tail current the first stage has no gain, so nothing can ring. The switch costs 45 to 62 mV of the tail's headroom over the corners (51 mV at tt, from the operating point of the extracted core). The startup bench's ripple_mv reads 0 at every corner for 10 us and 1 ms ramps, against 341 mV when the same figure is taken on the waveform of the oscillating run, and the 1 ms ramp now simulates in 12 s.

The first attempt held the NMOS cascode gate VBN2 low instead. That also stopped the ringing, but VBN2 belongs to the bias generator's own loop, and every operating point then needed ngspice's transient fallback at all four corners. Acting on the tail keeps the detector outside any loop with two states.
