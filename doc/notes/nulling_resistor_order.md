# Miller node pushed past the rails in the overload

## Failure
In the soa bench's overload burst (10 times full scale) comp's ZP rose 0.25 V above VDD at ff_cold while OUT sat at the rail, and ZN fell 0.21 V below VSS. Rz_p then saw 3.85 V from its ZP end to its body on VSS, against the bound of 3.8 V between any two terminals.

## Cause
Each side of comp ran from OUT through the nulling resistor to ZP and through four Miller capacitors to GP. In the overload GP swings by nearly 3 V in about 15 ns while OUT is still clamped at a rail. The capacitor current of each swing (about 0.65 mA from 3 pF) flowed through the 410 Ohm resistor into OUT, so ZP stood that drop beyond the rail that OUT was holding.

## Fix
The series order is swapped on both sides. The Miller capacitors now run from OUT (bottom plate, a driven node) to ZP and ZN (top plate), and the nulling resistors from ZP to GP and from ZN to GN. The small-signal network is the same series RC. The capacitor current now flows through the resistor into GP, so ZP follows GP with a time constant of 1.2 ns and stays within the span of GP's own swing.

In the layout the capacitor array keeps its placement. The top plates reach ZP and ZN through the array's outer channels and the trunks at its left edge, and the bottom plates join a metal5 bus over the middle channel, which drops onto the OUT track beside the array. GP and GN enter at the left edge on their tracks in the middle channel. The core is 610.98 x 125.6 um.

Results with the extracted core, from the soa and loop benches:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| largest voltage between device terminals in the overload, former order (V) | 3.56 | 3.27 | 3.27 | 3.85 |
| the same, new order (V) | 3.43 | 3.17 | 3.14 | 3.69 |
| floating body beside Rz_p below VSS in the overload, former order (V) | 0.39 | 0.36 | 0.36 | 0.42 |
| the same, new order (V) | 0.48 | 0.42 | 0.41 | 0.54 |
| phase margin (deg) | 67.75 | 67.99 | 69.07 | 66.65 |
| phase margin with both resistors shorted (deg) | 54.60 | 56.08 | 55.14 | 53.20 |

ZP and ZN now stay within 3 mV of the rails in the overload at ff_cold. The largest voltage left in the overload is from HOLD, 0.09 V below VSS, to the supply, across the tail switch and the supply detector's pull-up. OUT's waveforms in the overload and echo benches at ff_cold match those of the former order to within 11 mV (on a clipped edge) and 0.1 mV, and show no ringing.

The floating resistor body beside Rz_p (net_525_16_56_65 in the extracted core) now couples to GP and ZP, which swing from rail to rail, where it coupled to OUT and ZP before. At ff_cold it passes the bound of 0.5 V beyond a rail, and at ss_cold it is the largest excursion of the soa bench. The 1e15 Ohm tie-off leaves the node to a capacitive divider, whereas the resistor's poly lies between its ends, so this reading comes from the extraction and not from the circuit. The extraction now moves the body's capacitance onto GP and ZP (resistor_bodies.md), and the overload at ff_cold then reads no node beyond 0.093 V past a rail.
