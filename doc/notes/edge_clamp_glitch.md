# TEST_EN glitches past the edge clamps

## Failure
A TEST_EN pulse shorter than about 1 us defeated the edge-detector clamps. On wake alone at ff_cold (3.6 V, RDY and PWR_OK high, INP, INN and OUT loaded to VMID), a high pulse of 0.1 us took ER to 0.67 V below VSS and one of 0.5 us to 0.94 V below VSS, and low pulses took EF as far (0.65 and 0.97 V). Mnor_pb then saw 4.27 and 4.54 V from gate to source, past the 3.8 V bound.

## Cause
Mclr and Mclf are driven from RC-delayed copies of TEST_EN, so each turns on only about 1 us after the edge that its own node reports. A pulse that ends sooner brings the edge of the wrong sense while the clamp is still off, and only Mclr's or Mclf's own channel, conducting once the node is a threshold below VSS, stops the node near -1 V.

## First attempt
The plates were moved to a late copy of TEST_EN made by a long-channel inverter (1/4 um PMOS, 0.5/8 um NMOS) into 0.1 pF. TEN_B's fast edge coupled through those gates and pushed the slow node 0.25 V above VDD and the next inverter's output 0.05 V below VSS, which gave 3.55 V from drain to gate at tt (about 3.9 V expected at ff_cold). Devices of 0.3/1.5 and 0.3/4.5 um into the same 0.1 pF keep the kick to about 25 mV.

## Fix
Crise and Cfall are now driven from late copies of TEST_EN (ENABLE_LATE and ENABLE_LATE_B, 13 to 15 ns after TEN_B at ff_cold and 29 to 36 ns at ss_hot), and each node has a level clamp driven from the present level of TEST_EN: Mclr_level holds ER while TEST_EN is low and Mclf_level holds EF while it is high (2/0.45 um each, EF's through ENABLE, a buffered TEST_EN in step with TEN_B). The clamp of the node that an edge pushes down is therefore on before its plate moves, whatever the width of the pulse before it. The late inverters give 10 ns edges into the 0.5 pF plates, so the clamps sink about 0.15 mA. Mclr and Mclf stay and hold the node whose plate rests at VDD against supply dips.

On wake alone, high and low pulses from 10 ns to 2 us keep ER and EF within 0.114 V of VSS at ff_cold, tt and ss_hot, and every NOR device stays under 3.72 V at ff_cold. In the soa bench's tester's sequence, which now carries low pulses of 0.1 and 0.5 us in test mode and high pulses of 0.1 and 0.5 us after the exit, the worst device at ff_cold is Mnor_pc at 3.702 V from gate to body (EF 0.10 V below VSS after the 0.5 us low pulse), against 3.75 V in the sequence without pulses before the change.

Each edge's tie starts 12 to 40 ns later than before and ends 4 to 24 ns earlier, because ER's and EF's peaks are about 2 % lower (wake alone, edges 3 us apart at ff_cold, tt, ss_hot and ss_cold). It lasts 0.19 to 0.46 us over those corners.
