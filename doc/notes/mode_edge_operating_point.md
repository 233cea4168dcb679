# Operating point fails in test mode with the XOR edge detector

## Failure
With TEST_EN high at the operating point (the teststep bench), gmin and source stepping failed at every corner, so every sample ran on ngspice's transient operating point and the bench voided all 12 runs.

## Cause
The first restore-pulse generator was TEST_EN against an RC-delayed copy, combined by an XOR (transmission gates first, then static CMOS) into the precharge gate. At DC its output was defined only by the logic, and the homotopy passed through states where the pulse was half on. That half-closed the 10 kOhm tie between OUT and INN while Ctest hung on INN, which the solver could not follow. Removing the XOR or its input to the precharge gate made the point converge.

## Fix
Each edge is detected by a 0.5 pF cap_cmim into 0.8 MOhm of rhigh to VSS, one from TEST_EN and one from its inverse, and the two pulses join WAKE in a three-input NOR. At DC both detector nodes sit on VSS through their resistors, so the precharge gate sees WAKE alone, as before. The mode bench shows a pulse of about 0.3 us at each edge, and the teststep operating point converges at every corner.
