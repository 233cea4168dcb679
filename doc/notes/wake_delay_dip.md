# A supply dip pushes wake and test nodes past the rails

## Failure
A dip from 3.6 V to 1.0 V in 0.2 us (ff_cold, PWR_OK falling 0.1 us into the dip) took DELAY, the input of WAKE's Schmitt trigger, to 1.97 V below VSS. Once that was mended, VTC stood 0.49 V above the falling supply.

## Cause
Cdly returned to VDD so that DELAY would follow the supply during a ramp and hold WAKE high. Once the macro is awake DELAY rests at VSS, so the same capacitor carried the falling supply onto a node that touches only a resistor, the plate and gates. VTC's 3.5 pF went to VSS while VTC sits at VDD/2, and it is only tied to VMID once WAKE is high.

## Fix
Cdly returns to VSS, and a PMOS (Mfast) charges it from VDD whenever NAND is high, so WAKE still rises at once during a ramp and now also as soon as PWR_OK or RDY falls. Only the release waits for Rdly. VTC's decoupling is split into two halves, one on VSS and one on VDD, so that VTC follows VDD/2 at any speed. The same dip then leaves every node of wake and testsw within 0.43 V of the rails (INP at 0.43 V above the falling supply, held by the transducer), from a deck with every node of the two cells saved at ff_cold.
