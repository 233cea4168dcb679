# HOLD kicked below VSS by the tail in an overload

## Failure
In the 10x overload at ff_cold the soa bench read 4.10 V from gate to body on Menable, the tail's HOLD switch: HOLD swung from 0.50 V below VSS to 0.6 V above it at 5 MHz while the tail moved between 2.1 and 3.4 V (3.74 V at tt).

## Cause
Once released, HOLD was held low only through Mhold_n and Mhold_rdy_n in series, each 0.5/8 um so that HOLD falls slowly. That is several hundred kOhm against Menable's gate capacitance of about 0.2 pF to the tail, so the tail's swing in the overload passed straight onto HOLD.

## Fix
A keeper (Mkeep, 0.5/1 um NMOS, driven by an inverter from HOLD) holds HOLD at VSS once it has fallen below the inverter's threshold. The release edge keeps its slow start, and Mhold_p or Mhold_rdy_p (2/0.5 um PMOS) still overcomes the keeper when the supply falls. HOLD then stays within 0.085 V of VSS in the same overload, Menable sees at most 3.68 V, and the soa bench reads at most 3.75 V at ff_cold (edge detectors in the tester's sequence). HOLD is asserted again at 1.72 to 2.20 V and released at 1.88 to 2.43 V over the corners, as before (startup bench, extracted). A wider keeper (1/1 um) held HOLD within 0.04 V but came within a factor of 1.3 of the pull-ups' strength, so the narrower one was kept.
