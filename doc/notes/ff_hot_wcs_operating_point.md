# No operating point at ff_hot_wcs

## Failure
At the crossing ff_hot_wcs (ff, 3.6 V, 85 C, wcs passives) ngspice finds no operating point of the macro with the extracted core: dynamic and true gmin stepping and source stepping fail, and the transient fallback leaves VMID at 1.24 V and OUT at 0.68 V, so every bench stops on its operating-point check. The same failure stopped the margin bench's deck at fs_hot, where the ac, noise, loop and soa decks converge, and the second operating point (TEST_EN low) of mismatch sample 10 of teststep at sf_cold. The four corners of the sign-off and the other crossings converge, and so does the schematic core at ff_hot_wcs.

## Cause
The circuit has an operating point there, and ngspice's homotopy cannot reach it. A DC sweep of the supply from 0 to 3.6 V in the ac bench's deck ends at VMID 1.798 V and OUT 1.798 V, and `op` converges at once from that solution written as a nodeset for every node. No second solution was found: Newton from the state described below does not converge, and a transient that starts from it with VMID clamped at 0.2 V for 20 us recovers monotonically (VMID 1.50 V after 2.9 ms, on the slow path through Rbias and the transducer).

Gmin stepping fails because VMID is a 7 MOhm node. With 1e-7 S from every node to ground, VMID falls to 0.21 V, the input pair's common mode drops below its range (the pair's drains sit 25 mV under the tail, so the pair is in triode), OUT rails at 0.045 V although INP is above INN, and OUT pulls VMID lower still through Rf2 and Rdc. Between 1e-7 and 1e-8 S the first stage has to come back into its range, and the continuation meets a fold there. Source stepping meets the jump at HOLD's release on the way up: in the supply sweep VMID falls from 1.58 to 1.01 V between 1.92 and 2.02 V of supply, where the amplifier takes OUT over, and that step itself needed gmin stepping. Which core converges is then a matter of the path: the schematic core does, a VMID divider of 3 or 6 MOhm a side does, and shunting the edge detectors' and VTC's resistors, Rbias, Rdc or the wake switches does not. No ngspice option tried helped (itl1, itl6, gminsteps, gshunt, rshunt of 1e9 to 1e12 or none, reltol 1e-3, abstol, vntol, noopiter).

## Fix
None in the design. The divider is the only change found that converges, and the 14 MOhm halves are needed for the droop (vmid_droop.md). A bench could reach the point by a supply sweep or a nodeset, but the benches judge that their own `op` converged, and that check is not eased at a crossing. The crossing stays listed as a miss in doc/crossings.md.
