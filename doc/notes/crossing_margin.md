# Saturation margin at the crossings

## Failure
With resistor-set cascode biases the margin bench read 45 mV (Msink2, ss_hot_bcs), 61 mV (Mcasn2, ff_hot_low) and -33 mV (Mcasn2, ff_cold_wcs) at the crossings, and at ff, 85 C, 3.6 V with wcs passives the operating point needed ngspice's transient fallback.

## Cause
The folding node FR sat at VBN2 less Mcasn2's VGS, and VBN2 was 40 uA through Rcasn (0.66 V) above a wide diode, so FR followed the rppd corner by about 0.1 V while the sinks' own degeneration moved only 0.044 V. The top mirror's drain drop was Rcasp's 0.53 V alone. Each stack was therefore squeezed at one end of the passives' range. GN, the top of the N stack, is the output NMOS's VGS, which also falls with temperature and in ff.

## Attempts
1. Mcasn1 and Mcasn2 from 120 to 160 um and Rcasn from 66 to 64 um: met at the four corners (103 mV at ss_hot), not at the crossings.
2. Mcasn from 160 to 240 um: FR rose with the lower VGS and Mcasn2 fell to 80 mV at ff_cold, so it was undone.
3. VBN2 from a narrow diode over a short Rcasn, on the schematic: the sinks kept 109 to 177 mV everywhere, but Mcasn2 fell to -12 mV at ff_hot_low, since with 0.29 V of degeneration the N stack has no room at ff and 85 C. It was undone.
4. Every degeneration that mirrors IREF halved (Rref, Rsink, Rrepp, Rloop, Rcasp_sink, Rsense, so the ratios stand), which frees 0.15 V under GN at a cost of about 5 % more noise. VBN2 from a narrow diode (1.8 by 1 um) over Rcasn of 14 um, the sinks' own drop, so the sinks' margin follows the transistors. VBP2 from a narrow PMOS diode (5 by 1 um) under 6 um of Rcasp, so the top mirror's drain drop is a difference of overdrives rather than a resistor's drop. Mcasp1 and Mcasp2 doubled to 160 um, with the bias generator's PMOS cascodes doubled to match. On the extracted core: 103 to 146 mV at the four corners, at least 105 mV at every crossing but ff_hot_low (85 mV) and ff_hot_wcs (62 mV, Mcasn2 under signal).
5. Kept: the sinks and every NMOS that mirrors IREF 1.5 times wider (Msink 450 um, Mref 12 um, Mrepp_src 60 um), for less saturation voltage in the sinks, and Mcasp1 and Mcasp2 at 240 um. Mcasn_diode at 2.3 um and Mcasp_diode at 5.5 um then split each stack so that the cold slow corners and the hot fast ones have the same room.

## Result
On the extracted core the least margin, at rest and under 1.8 Vpp at 5 MHz, is at least 116 mV at every corner and crossing (doc/crossings.md). The own row saturation_margin holds it to 100 mV at the four corners.
