# Fine step only where the model bench reads

## Failure
The model bench took about 144 analysis seconds a corner at tt, most of it in the core's overdriven step (51 s), its echo burst (26 s) and the model's own step runs (20 s each, one to four a corner). Both step runs held 0.1 ns from end to end, so about 12,000 time points were forced by the limit, although OUT rests at a rail for most of the 1.2 us record.

## Cause
ngspice's tran takes one largest step for the whole run. The step record is read for its steepest rise and fall and for its highest and lowest level, and the echo for its peak-to-peak values from 1.3 to 2.1 us, but both runs carried the fine step through periods where OUT sits at a rail or where nothing is read.

## Fix
The step runs keep 0.1 ns from 49 to 250 ns and from 599 to 800 ns, the two edges and the 200 ns after each, and leave the step to the truncation error elsewhere, by the pause and resume of doc/notes/ci_time.md. linearize still samples core and model on the same 0.1 ns grid from 0 to 1.2 us, so the slew comparison and the levels read the same points. At tt the slopes, both levels and every printed figure agree with the 0.1 ns run to the last digit, and OUT differs by less than 0.1 mV at every grid point. The echo keeps 0.5 ns up to 2.1 us and the truncation error's step after it.

At ss_hot and ss_cold one printed figure without a row moved: the model's own HD2 (hd2_model_dbc) from -50.25 to -50.22 dBc and from -50.56 to -50.57 dBc. The core's step levels moved by 2 nV and its slopes in the seventh digit, which moved the fitted k3 by 3e-5 of its value. Changing k3 alone by that amount in the 0.1 ns run's fit moved the model's HD2 at ss_hot from -50.250 to -50.221 dBc, so that run's HD2 carries about 0.03 dB of numerical spread of its own.

Three cuts were tried and dropped. A truncation-limited lead-in of the echo up to 1.2 us moved both peak-to-peak readings by 0.7 % (the gain by 0.0001 dB), because the transducer's motional branch rings up over the first cycles and the coarse step does not follow it. The open-loop distortion runs are not settled sooner than their 92 periods: at tt the middle of OUT still drifts by 2 mV within the 8 periods that are read. A largest step of 0.5 ns under the thd bench's 0.25 ns grid moved THD by 0.012 dB and HD2 from -61.08 to -61.10 dBc, more than its last printed digit.

The margin bench reads each device's least VDS less VDSAT, a smooth minimum, and now does so at 1 ns in place of 0.5 ns: the least margin at tt moved from 140.421 to 140.414 mV.
