# Saturation margin at the crossings

## Failure
At the crossings the margin bench reads 45 mV (Msink2, ss_hot_bcs), 61 mV (Mcasn2, ff_hot_low) and -33 mV (Mcasn2, ff_cold_wcs), and at ff, 85 C, 3.6 V with wcs passives the operating point needs ngspice's transient fallback.

## Cause
The folding node FR sits at VBN2 less Mcasn2's VGS, and VBN2 is 40 uA through Rcasn (0.66 V) above a diode, so FR follows the rppd corner by about 0.1 V while the sinks' own degeneration moves only 0.044 V. GN, the top of the stack, is the output NMOS's VGS, which falls with temperature and in ff. At ff and 85 C the degeneration, the sink's and the cascode's saturation voltages and 100 mV for each do not fit under GN with wcs passives, whatever VBN2 is. On the P side the top mirror's drain drop is Rcasp's alone.

## Attempts
1. Mcasn1 and Mcasn2 from 120 to 160 um and Rcasn from 66 to 64 um: met at the four corners (103 mV at ss_hot), not at the crossings (the table in doc/crossings.md).
2. Mcasn from 160 to 240 um: FR rose with the lower VGS and Mcasn2 fell to 80 mV at ff_cold, so it was undone.
3. VBN2 made to follow the transistors: Rcasn cut to 28 um (0.29 V, the sinks' own drop) with a narrow diode (2 um by 1 um) above it, on the schematic. The sinks then kept 109 to 177 mV at every corner and crossing, but Mcasn2 fell to -12 mV at ff_hot_low and 16 mV at fs_hot, because FR no longer falls with the output NMOS's VGS. It was undone.

## What remains
Room under GN has to come from less sink degeneration (with more noise from the sinks) or a larger VGS in the output NMOS (with a lower output pole), together with cascode biases that follow the transistors on both sides. The item stays in signoff/pending with its best figures.
