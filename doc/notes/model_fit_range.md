# Response fit misses at low frequency

## Failure
Fitted from 10 Hz to 1 GHz, the two-pole response left an rms error of 0.46 (in nepers and radians), with the phase off by up to 140 degrees below 1 kHz.

## Cause
The core's open-loop response has a pole-zero doublet below 1 kHz (124.9 dB at 10 Hz, 104.3 dB and -67 degrees at 1 kHz), and poles beyond 200 MHz. A two-pole model with one zero cannot follow either, and the least-squares fit traded the band's accuracy for them.

## Fix
The response is fitted from 1 kHz to 200 MHz, about twice the unity-gain frequency. The rms error is now 0.5 to 1.5 % at the four corners, and a0 and f1 describe the single pole seen from 1 kHz up. The closed loop's gain at 5 MHz depends only on the band, so the doublet costs nothing there.
