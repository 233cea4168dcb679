# Device ratings in the macro's sequences

## Failure
The soa bench (extracted lna_core, schematics of fbnet, testsw, vmid and wake) gave the following on this tree.

| Sequence | Device or node | tt | ff_cold |
|---|---|---|---|
| tester's sequence | Mnor_pc gate to body | 6.50 V | 7.06 V |
| tester's sequence | Mnor_pb drain to gate | 6.39 V | 6.94 V |
| tester's sequence | Mnor_nb and Mnor_nc drain to gate | 5.22 and 4.65 V | 5.61 and 5.38 V |
| tester's sequence | EF and ER below VSS | 3.20 and 3.09 V | 3.46 and 3.34 V |
| power-up and dip | EF and DELAY below VSS | 1.82 and 1.62 V | 1.91 and 1.63 V |
| power-up and dip | NSTACK above VDD | 1.34 V | 1.57 V |
| power-up and dip | STACK above VDD | 0.68 V | 0.85 V |
| power-up and dip | VMID, INP, INN, TC, VTC, T above VDD | 0.54 to 0.62 V | 0.65 to 0.76 V |
| power-up and dip | DIVTOP, DIVMID, DIVBOT to VSS after WAKE falls | 3.61 V | 3.93 V |
| overload | comp's ZP to VSS (nulling rppd to its body) | 3.56 V | 3.85 V |

The limits are 3.8 V between any two terminals and 0.5 V beyond a rail.

## Cause
Crise and Cfall couple each TEST_EN edge onto ER and EF, which touch only a MIM plate, an rhigh and gates. No junction clamps them, so a falling edge drives them to about minus the supply, and they return through Rrise and Rfall with a time constant of about 0.3 us. The NOR's gates then see the supply plus that swing.

The same holds for DELAY, whose Cdly is tied to VDD: the dip's fall of 2.3 to 2.6 V in 0.2 us pulls it below VSS. TEN_B falls with the supply in the dip and takes EF down with it.

VMID (about 20 pF of decoupling) and INP (the transducer's 50 pF), with the nodes tied to them, cannot follow the supply down in 0.2 us, so they stand above VDD while it is at 1.0 V until the fast divider pulls them down. NSTACK (the Schmitt trigger) and STACK (the NAND) are also left above VDD while the supply is low; their path has not been traced.

When WAKE falls, Mdivp and Mdivn both turn off and WAKE_N's rising edge couples DIVTOP and the divider below it above VDD, where they stay because the divider now floats.

In the overload OUT sits at a rail while GP steps, and ZP, between GP's Miller capacitor and the nulling resistor to OUT, follows the steps to 0.25 V above VDD.

## Fix
Not made in this tree. The edge detectors need their pulse nodes held within the rails, for example by a clamp to VSS or by a detector that swings between the rails. The dip excursions and DIVTOP need a decision on the dip's fall time or clamps. ZP exceeds the limit by 0.05 V at ff_cold only.

The extracted core's floating resistor bodies (net_525_16_56_65 and net_534_2_56_65, beside comp's nulling resistors) read up to 0.42 V below VSS in the overload at ff_cold. Their 1e15 Ohm tie-off holds them at 0 V in the operating point rather than between the resistor's ends, so this reading is a property of the extraction rather than of the circuit. The bench still counts them.
