# Floating resistor bodies read below VSS

## Failure
In the soa bench's overload at ff_cold, net_525_16_56_65 of the extracted core fell 0.54 V below VSS, past the bound of 0.5 V beyond a rail, while every circuit node stayed within 0.46 V of the rails. The net is the poly body of comp's nulling resistor Rz_p, which lies between GP and ZP.

## Cause
Magic extracts the body of every rppd (layer pres) as a node of its own, and ext2spice leaves it out of the resistor. In the netlist each body is a floating net named after its coordinates that carries only wiring capacitors, and signoff ties it to ground through 1e15 Ohm. The tie holds the body at 0 V in the operating point, whereas the real body lies between the resistor's ends. A body that couples to swinging nets then follows them as a capacitive divider from 0 V. The core has 37 such bodies: comp's Rz_p and Rz_n, ota_ab's Rrepp, ota_fc's Rsink1 and Rsink2, and the 32 segments that bias's six resistors are drawn in.

## Fix
`make extract` runs scripts/bodies.tcl on Magic's netlist before the fingers are merged, so the merged and the finger-by-finger netlists carry the same result. For each tie-off the script looks up the node of the same coordinates in flat.ext of signoff's own extraction (Magic's a_105032_11330#, in 5 nm units, is net_525_16_56_65). A node on a resistor body layer (pres, xres or nres) takes the resistor record whose body it is, and the record's two ends get the netlist's names from the device lines of Magic's netlist before and after signoff renames its nets, as for the wells (see well_capacitance.md).

Every capacitor on a body is then split into two halves, one to each end of the resistor. A half that would join a net to itself is dropped, so a capacitor from the body to one end becomes half a capacitor across the resistor, and a capacitor between two bodies ends as four quarters. The moved capacitance is written as Cbody capacitors, and the body net and its tie-off are removed. The build stops on a tie-off whose name no Magic node gives, on a body without exactly one resistor record, on an end that no device line names, and on a netlist that lacks the resistor between the named ends. A tie-off on a node of any other layer is left in place and counted in the log. There is none today.

`make extract` writes the list of bodies and the capacitance totals to build/extracted/bodies.log.

| Capacitance | fF |
|---|---|
| Magic's wiring before the move | 3,756.9 |
| after the move | 3,733.0 |
| dropped, both halves on one net | 23.8 |

Of the dropped capacitance, 18.6 fF is from the body to VSS on Rrepp, Rsink1 and Rsink2, whose one end is on VSS. Both netlists still match the schematic, and each holds 4,593 fF with the wells (`signoff run signoff/lna_core.toml --only lvs,pex`, also with `-D form=fingers`).

Results on the merged netlist with the bodies tied off and with them moved, from `signoff sim signoff/cowrie_echo.toml` with -j 2:

| Figure | Corner | Tied off | Moved |
|---|---|---|---|
| Largest node excursion beyond a rail, soa (V) | ff_cold | 0.540 | 0.460 |
| Largest node excursion beyond a rail, soa (V) | tt | 0.476 | 0.440 |
| Largest voltage between device terminals, soa (V) | ff_cold | 3.750 | 3.750 |
| Largest voltage between device terminals, soa (V) | tt | 3.452 | 3.452 |
| Gain at 5 MHz (dB) | tt | 15.090 | 15.090 |
| Gain at 5 MHz (dB) | ss_hot | 15.066 | 15.066 |
| Upper band edge (MHz) | tt | 48.288 | 48.293 |
| Upper band edge (MHz) | ss_hot | 35.659 | 35.662 |
| Noise at 5 MHz (nV/rtHz) | tt | 3.2115 | 3.2115 |
| Noise at 5 MHz (nV/rtHz) | ss_hot | 3.8931 | 3.8931 |
| THD (dBc) | tt | -60.92 | -60.92 |
| THD (dBc) | ss_hot | -56.86 | -56.86 |

The soa bench now watches 102 nodes instead of 139. At ss_hot and ss_cold it reads 0.453 and 0.366 V. At every corner the largest excursion is xwake.pstack in the supply dip of the powerup sequence. GP, ZP, OUT and HOLD follow the same waveforms in the overload at ff_cold as with the bodies tied off.
