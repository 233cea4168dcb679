# No operating point at ff_hot_wcs

## Failure
At the crossing ff_hot_wcs (ff, 3.6 V, 85 C, wcs passives) the operating point of the macro at full supply is not found: dynamic and true gmin stepping and source stepping fail, and ngspice's transient fallback leaves VMID at 0.24 V, so the startup bench stops on its operating-point check. The four corners of the sign-off and the other crossings converge.

## Cause
Not found yet. The macro converges at ff_hot_wcs with the former core and the 14 MOhm VMID divider, and with the present core and a divider of about 3 MOhm a side or less, but not with the present core and a divider of 6 MOhm a side or more. Disabling HOLD's hysteresis, the NAND with RDY, Mbp1_off, Mstart_en, the output clamps and Menable's gate together in the extracted netlist did not help. On the schematic core the failure went away with any one of three changes, one of which (a weaker Mbp1_off) was kept.

## Fix
None yet; the case stays listed here and in the crossing results.
