# Device ratings after the edge-detector clamps

## Failure
With the clamped edge detectors, Cdly on VSS and Mdivoff in wake, the soa bench (extracted lna_core, schematics of fbnet, testsw, vmid and wake) still finds two items past the limits of 3.8 V between terminals and 0.5 V beyond a rail.

| Item | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| comp's ZP to VSS in the overload (nulling rppd X163, end to body) | 3.56 V | 3.27 V | 3.27 V | 3.85 V |
| largest node excursion in the dip | 0.53 V (INN) | 0.42 V (NSTACK) | 0.40 V (INN) | 0.61 V (NSTACK) |

In the dip at ff_cold, NSTACK reaches 0.61 V above VDD, INN 0.61 V, T 0.59 V, TIE 0.54 V and TC 0.50 V. The tester's sequence is within the limits at every corner: at most 3.75 V (Mnor_pc gate to body and Mclf drain to gate, ff_cold), with ER and EF no more than 0.16 V below VSS.

The dip's figure depends on when PWR_OK falls. The bench drops PWR_OK 0.1 us into the dip, as the startup bench does, and holds it below VDD. At ff_cold, moving that edge gave the following largest excursions.

| PWR_OK falls after the dip begins | Largest excursion |
|---|---|
| 0 us | 0.91 V below VSS (PSTACK), STACK 0.84 V above VDD, NORA 0.66 V below VSS |
| 0.05 us | 0.52 V above VDD (INN) |
| 0.1 us | 0.61 V above VDD (NSTACK) |
| 0.2, 0.5 and 2 us | 1.6 V above VDD (NSTACK), INP 0.75 V, VMID 0.70 V |

## Cause
In the overload OUT sits at a rail while GP steps. ZP, between GP's Miller capacitor and the nulling resistor to OUT, follows the steps to 0.25 V above VDD.

VMID (about 20 pF of decoupling), INP (the transducer's 50 pF), INN and T carry tens of pF and cannot follow the supply from 3.6 V to 1.0 V in 0.2 us, so they stand above VDD at the end of the fall. VMID and INP then follow the fast divider once WAKE rises, while INN and T decay more slowly (INN is still 0.15 V above VDD 3 us later at ff_cold). NSTACK sits at about 2.7 V at ff_cold while the macro is awake. It holds that level while the supply falls and is pulled down only when the Schmitt trigger switches, so the later PWR_OK falls, the longer it stands above VDD. PSTACK, STACK and NORA are inner nodes of the Schmitt trigger, the NAND and the NOR; their path when PWR_OK falls at the start of the dip has not been traced.

## Fix
ZP is fixed by the order of comp's nulling resistors (nulling_resistor_order.md). The dip needs the nodes above to be clamped or discharged with the supply, or a rule in the datasheet on the supply's fall rate and PWR_OK's timing, which the bench would then follow.

The extracted core's floating resistor bodies (net_525_16_56_65 and net_534_2_56_65, beside comp's nulling resistors) read up to 0.42 V below VSS in the overload at ff_cold. Their 1e15 Ohm tie-off holds them at 0 V in the operating point rather than between the resistor's ends, so this reading is a property of the extraction rather than of the circuit. The extraction now moves each body's capacitance onto its resistor's ends and drops the body (resistor_bodies.md), so the bench no longer sees them.
