# Stack nodes in wake past the rails during a dip

## Failure
At the hot crossings the soa bench's power-up sequence, with its dip from full supply to 1.0 V at 1 V/us, reads node excursions of 0.544 V (ff_hot_low), 0.522 V (sf_hot), 0.502 V (fs_hot) and 0.500 V (tt_hot_bcs) against the own row's 0.5 V. The four corners read 0.366 to 0.460 V in the sign-off runs.

## Cause
The nodes are the middle nodes of two stacks in wake. When PWR_OK falls at 2.7 V, NAND rises and Mfast pulls DELAY to VDD, so Mtp1 and Mtp2 turn off and Mtp3 pulls PSTACK down only to one PMOS threshold above VSS. PSTACK then floats, coupled to its n-well and to DELAY, and follows the supply down by 1.7 V, to 0.54 V below VSS at ff_hot_low. In the NAND, Mgn2 turns off with PWR_OK, STACK is left at VDD less a threshold (2.04 V) and sinks only to 1.51 V while the supply sits at 1.0 V. Both junctions stay reverse biased, and the largest voltage between two terminals of any device in the same run is 3.15 V. Each node starts to float one threshold from a rail, and the thresholds are lowest at 85 C, so the hot crossings read the most. NORA, between the NOR's WAKE and ER devices, does the same (0.31 V below VSS at tt), and NSTACK is left a threshold below VDD while the macro is awake.

## First attempt
NMOS keepers of 0.5/2 um on NORA and NORB, gated by ER and EF, held those nodes at VSS during an edge pulse. A TEST_EN pulse of 0.1 us then cuts ER or EF within a few nanoseconds (the level clamps of the note on TEST_EN glitches past the edge clamps), and the gate charge of the keepers and of Mnor_pc kicked NORB to 0.24 V below VSS at ss_cold, where it had floated about 1 V above VSS without them. The keepers were removed. A 0.5/5 um keeper on NSTACK gated by DELAY let DELAY's fast rise kick NSTACK 0.27 V above VDD at ff_hot_low through its own gate.

## Fix
Each node is now held at a rail through a conducting device whenever it would have floated.

| Node | Added or changed | State covered |
|---|---|---|
| STACK | Mkeep_stack, 1/1 um PMOS to VDD gated by PWR_OK | PWR_OK low |
| PSTACK | Mkeep_pstack, 0.3/2 um NMOS to VSS gated by DELAY | DELAY high |
| NSTACK | Mkeep_nstack, 0.3/2 um PMOS to VDD gated by DELAY | DELAY low |
| NORA, NORB | WAKE's PMOS moved next to PRE_N | WAKE high, ER and EF low |

With ER or EF high, for the 0.3 us of an edge pulse, NORA and NORB still sit within a PMOS threshold of VSS through conducting devices. TEST_EN must be low and steady through ramps and dips, so no dip meets that state.

The soa bench (extracted lna_core, schematic wake) now reads 0.126 V at ff_hot_low, where the worst node is IREF and NSTACK reads 0.096 V, and 0.232 V at tt, where the worst node is the core's tail (xcore.xfc_tail). PSTACK, STACK and NORA are no longer among the five largest excursions of any sequence.
