# Top mirror and P-side replica without saturation margin

## Failure
Mtop1 and Mtop2 had 93 mV of saturation margin at tt, 66 mV at ss_hot and 14 mV at ff, 85 C, 3.0 V with bcs passives, and went into triode near OUT's zero crossing under 1.8 Vpp at ss_hot. Mrepp_src was in triode at 3.0 V (-2 mV at ss_hot, -43 mV at ss_cold), and the output quiescent current spread from 604 to 873 uA.

## Cause
The top mirror's drain drop is set by Rcasp's 40 uA in bias (0.40 V), which equalled Mtop's saturation voltage. The P-side replica stacks Mrepp_out and Mrepp_float under VDD, and Mrepp_float's body at VDD raised its threshold by the body effect, so Mrepp_src was left without headroom at 3.0 V.

## Fix
Rcasp grew from 38 to 50 um (0.53 V of drop) and Mtop from 80 to 120 um (VDSAT 0.26 V), so Mtop had 230 to 262 mV of margin at rest over the four corners on the schematic. Mrepp_float and its twin Mfloat_p have their bodies on their sources in their own n-wells, which gives Mrepp_src 392 mV at ss_hot. Mout_n has 7 fingers of 6 um, the replica's finger, so both replicas set a ratio of 7. Mcasn1 and Mcasn2 grew from 120 to 160 um to keep Mcasn2 above 100 mV under GN's swing at ff_cold. The cascode biases were then made to follow the transistors for the crossings (see crossing_margin.md), which changed Rcasp, Rcasn, the bias diodes, the sinks and Mcasp again. The margin bench prints the least margin at rest and under 1.8 Vpp at 5 MHz (own row, at least 100 mV), and Iq per unit of IREF (own row).

Widening the folding sinks to 400 um was tried and dropped: it raised the branch current through the floating sources and cut Iq by 16 %.
