# No operating point at ff_hot_wcs

## Failure
At the crossing ff_hot_wcs (ff, 3.6 V, 85 C, wcs passives) ngspice finds no operating point of the macro with the extracted core: dynamic and true gmin stepping and source stepping fail, and the transient fallback leaves VMID at 1.24 V and OUT at 0.68 V, so every bench stops on its operating-point check. The same failure stopped the margin bench's deck at fs_hot, where the ac, noise, loop and soa decks converge, and the second operating point (TEST_EN low) of mismatch sample 10 of teststep at sf_cold. The four corners of the sign-off and the other crossings converge, and so does the schematic core at ff_hot_wcs.

## Cause
The circuit has an operating point there, and ngspice's homotopy cannot reach it. A DC sweep of the supply from 0 to 3.6 V in the ac bench's deck ends at VMID 1.798 V and OUT 1.798 V, and `op` converges at once from that solution written as a nodeset for every node. No second solution was found: Newton from the state described below does not converge, and a transient that starts from it with VMID clamped at 0.2 V for 20 us recovers monotonically (VMID 1.50 V after 2.9 ms, on the slow path through Rbias and the transducer).

Gmin stepping fails because VMID is a 7 MOhm node. With 1e-7 S from every node to ground, VMID falls to 0.21 V, the input pair's common mode drops below its range (the pair's drains sit 25 mV under the tail, so the pair is in triode), OUT rails at 0.045 V although INP is above INN, and OUT pulls VMID lower still through Rf2 and Rdc. Between 1e-7 and 1e-8 S the first stage has to come back into its range, and the continuation meets a fold there. Source stepping meets the jump at HOLD's release on the way up: in the supply sweep VMID falls from 1.58 to 1.01 V between 1.92 and 2.02 V of supply, where the amplifier takes OUT over, and that step itself needed gmin stepping. Which core converges is then a matter of the path: the schematic core does, a VMID divider of 3 or 6 MOhm a side does, and shunting the edge detectors' and VTC's resistors, Rbias, Rdc or the wake switches does not. No ngspice option tried helped (itl1, itl6, gminsteps, gshunt, rshunt of 1e9 to 1e12 or none, reltol 1e-3, abstol, vntol, noopiter).

## Fix
The design is unchanged, and every bench starts from one shared seed (scripts/opstart.tcl). The deck's own circuit is first solved with INP held at half the supply by an ideal source, which keeps the input pair inside its common-mode range through gmin stepping, so that op converges at every corner and crossing tried. Every node of that solution is written as a nodeset of a copy of the deck, and the deck loads the copy before its first analysis. Its op then converges by Newton from the seed, with no gmin or source stepping, and so do the ops inside its ac, noise and transient analyses. At ff_hot_wcs the ac bench lands on VMID 1.798 V, OUT 1.798 V, the point that the supply sweep reached.

A supply sweep was tried as the seed first and rejected. The sweep crosses HOLD's hysteresis and WAKE's Schmitt trigger, which are folds of the DC transfer curve, so where the supply passes HOLD's release ngspice's DC sweep falls back to the full homotopy. At ff_hot_wcs a 0.05 V step got across cleanly in 2.8 s, a 0.02 V step needed source stepping (13.3 s) and a 0.01 V step needed the transient fallback at 1.6 V (13.8 s), so its cost and its path depend on the step.

Because a seed picks the solver's branch rather than the supply's, the operating-point check also requires WAKE and HOLD low, RDY and REFOK high, and the tail and the output stage within 10 % of their ratios to IREF, taken from the core's sizes (50 for the tail, 35 for the output stage, whose expected figure is 3 % higher), and two own rows of the startup bench (seed_voltage, seed_current) hold the seeded point within 5 mV and 1 % of the end of its 10 us ramp.

With the seed, ac, noise, loop, margin, startup and soa converge at ff_hot_wcs and fs_hot, the ac bench at all eleven crossings, and all 12 teststep samples at sf_cold. The seeded op and the ops of the later analyses take no gmin stepping, so most benches got cheaper at tt: ac 4.3 s of analysis before, 4.0 s for the held op and 0.5 s for the rest after; noise 14.1 s against 4.1 and 0.6 s; teststep's 12 samples 181 s against 37 and 33 s.

