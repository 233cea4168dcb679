# Stack nodes in wake past the rails during a dip

## Failure
At the hot crossings the soa bench's power-up sequence, with its dip from full supply to 1.0 V at 1 V/us, reads node excursions of 0.544 V (ff_hot_low), 0.522 V (sf_hot), 0.502 V (fs_hot) and 0.500 V (tt_hot_bcs) against the own row's 0.5 V. The four corners read 0.366 to 0.460 V in the sign-off runs.

## Cause
The nodes are the middle nodes of two stacks in wake. When PWR_OK falls at 2.7 V, NAND rises and Mfast pulls DELAY to VDD, so Mtp1 and Mtp2 turn off and Mtp3 pulls PSTACK down only to one PMOS threshold above VSS. PSTACK then floats, coupled to its n-well and to DELAY, and follows the supply down by 1.7 V, to 0.54 V below VSS at ff_hot_low. In the NAND, Mgn2 turns off with PWR_OK, STACK is left at VDD less a threshold (2.04 V) and sinks only to 1.51 V while the supply sits at 1.0 V. Both junctions stay reverse biased, and the largest voltage between two terminals of any device in the same run is 3.15 V. Each node starts to float one threshold from a rail, and the thresholds are lowest at 85 C, so the hot crossings read the most.

## Fix
Not mended. The case is listed in doc/crossings.md.
