# Extracted core had no n-well junction capacitance

## Failure
The extracted core carried no capacitance from its n-wells to the substrate. The largest loss was on TAIL, where the input pair's two wells hold 4,876 um2 and 818 um of edge, and 1 pF added there by hand moved THD at ss_hot from -57.9 to -55.5 dBc. The floating-source wells of ota_ab (gp, xab_rp) and the well of Mdet_p2 in bias (xbias_dc) had none either.

## Cause
The kit's Magic extraction rules (libs.tech/magic/ihp-sg13g2-extract.tech) leave the n-well's resistance and its reverse-biased capacitance to be done. Magic's node records therefore carry no well area, and its netlist has no well junction. Wiring over a well couples to the well's net, which then has no path to the substrate.

## Fix
`make extract` adds one capacitor from each well net to VSS, in both the merged and the finger-by-finger netlist (see device_forms.md). layout/wells.py merges the NWell shapes (31/0) of build/layout/lna_core.gds into wells and gives each well's area, perimeter and a point inside it. scripts/wells.tcl has Magic name the node under that point (getnode on the flat layout of signoff's own extraction), and takes the net name from the device lines of Magic's netlist before and after signoff renames its nets. A well on a node that no device touches, or on a net missing from the bias table, stops the build.

The capacitance is that of the kit's ddnwpsub in diodes.lib, read from the kit file: the bottom and sidewall terms of doutcaparea and the fixed 14.4 um sidewall of doutcapcorner, counted once per well, with xd = 0. It is taken at 27 C and at the reverse bias of layout/well_bias.txt. For a signal net that bias is the lowest operating point over the four corners, rounded down to 0.1 V, and for a supply it is 3.0 V. At these biases temperature moves the capacitance by less than 2 %. With the kit's diode in ngspice, the TAIL wells give 409, 417 and 408 fF at 0, 27 and 85 C at 2.1 V, against 733 fF at zero bias. A bias 0.1 V lower adds about 1 % to TAIL's capacitance. The table must be renewed when the core's operating point moves by more than that.

The operating points below come from an operating point of the merged core in the openloop bench's circuit.

| Net | tt (V) | ss_hot (V) | ss_cold (V) | ff_cold (V) | Table (V) |
|---|---|---|---|---|---|
| xfc_tail | 2.305 | 2.142 | 2.238 | 2.426 | 2.1 |
| xbias_dc | 2.098 | 1.914 | 1.923 | 2.276 | 1.9 |
| gp | 2.290 | 1.987 | 1.942 | 2.617 | 1.9 |
| xab_rp | 2.289 | 1.976 | 1.933 | 2.625 | 1.9 |

`make extract` writes the capacitors to build/magic_extract/wells.spice and the table to build/extracted/wells.log.

| Net | Wells | Area (um2) | Perimeter (um) | Bias (V) | Capacitance (fF) |
|---|---|---|---|---|---|
| VDD | 6 | 2755.7 | 585.9 | 3.0 | 266.5 |
| VDDB | 9 | 506.4 | 305.2 | 3.0 | 130.4 |
| gp | 1 | 55.0 | 34.1 | 1.9 | 16.2 |
| xab_rp | 1 | 46.3 | 30.1 | 1.9 | 14.6 |
| xbias_dc | 1 | 33.2 | 23.3 | 1.9 | 12.0 |
| xfc_tail | 2 | 4875.8 | 817.5 | 2.1 | 420.1 |

The wells add 860 fF to Magic's 3,758 fF of wiring, and the netlist still matches the schematic (`signoff run signoff/lna_core.toml --only lvs,pex`: 4,617 fF, and 4,593 fF once the resistor bodies' capacitance was moved onto their ends, see resistor_bodies.md). Results on the merged netlist without and with the wells, from `signoff sim` with -j 2:

| Figure | Corner | Without | With |
|---|---|---|---|
| THD (dBc) | ss_hot | -57.91 | -56.85 |
| THD (dBc) | tt | -62.10 | -60.91 |
| Noise at 5 MHz (nV/rtHz) | ss_hot | 3.893 | 3.893 |
| Gain at 5 MHz (dB) | tt | 15.09 | 15.09 |
| Upper band edge (MHz) | tt | 48.49 | 48.47 |
| Open-loop HD2 of the core (dBc) | ss_hot | -54.12 | -54.20 |
| Open-loop HD3 of the core (dBc) | ss_hot | -63.86 | -63.81 |
