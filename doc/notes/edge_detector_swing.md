# TEST_EN edge detectors swing to minus the supply

## Failure
In the tester's sequence at ff_cold, ER fell to -3.34 V on the falling edge of TEST_EN and EF to -3.46 V on the rising edge. Mnor_pb then saw 6.94 V from gate to source, and Mnor_nb, Mnor_pc and Mnor_nc 5.4 to 5.6 V, on every edge. The thick gate oxide is rated for 3.3 V.

## Cause
Each detector was a 0.5 pF cap_cmim into 0.8 MOhm of rhigh to VSS, and the node touched only a plate, a resistor and gates. The edge of the wrong sense carried the node down by the full swing, and nothing with a junction or a channel could catch it.

## First attempt
ER and EF were made by static CMOS from TEST_EN and an RC-delayed copy of it (NOR gates after an inverter pair), which keeps every node between the rails. The operating point then failed gmin and source stepping at ff_cold and ss_cold with TEST_EN low, and needed source stepping at tt and ss_hot, the same failure as the XOR detector in mode_edge_operating_point.md. Pull-up stacks with resistor pull-downs fared no better. Any detector whose output is a logic function of its inputs at DC lets the homotopy pass through a half-closed precharge tie.

## Fix
The capacitive detectors stay, so that ER and EF are tied to VSS by a resistor at DC. Each node gets an NMOS clamp (Mclr, Mclf, 4/0.45 um) to VSS, driven from an RC-delayed copy of the opposite level (2.7 MOhm of rhigh and 0.5 pF, about 1.4 us, through a long-channel inverter). A clamp is fully on long before the edge that would push its node down, and turns on only about 0.9 us after the edge that its own node reports, so the restore pulse keeps its length. The edge of the wrong sense (0.36 mA for a 5 ns edge) then holds the node within 0.15 V of VSS at ff_cold, and the operating point converges by gmin stepping at all four corners with TEST_EN high or low. DEL's capacitor returns to VSS and DELB's to VDD, the rails at which each rests in normal mode, so that both follow supply ramps and dips. TEST_EN must therefore be low through supply ramps and dips, and must stay in each state for at least 2 us.
