# Extracted core simulates 18 times slower than its schematic

## Failure
With the extracted core, one finger per device (743 devices), the echo bench took 109 s at tt against about 6 s on the schematic. At that rate the mismatch benches alone would exceed CI's time.

## Cause
Magic writes one device per finger, and each finger is a PSP instance with its own internal nodes.

## Fix
scripts/merge_fingers.tcl merges fingers whose model, gate, body, length and pair of ends agree into one device with ng fingers and the summed width and junction areas and perimeters (a finger with drain and source the other way round adds its drain area to the source side). The result has 97 devices and all of Magic's wiring capacitors, and the configurations sign off on it through their extracted key. The echo bench then takes 9.9 s of analysis.

A configuration with an extracted key makes `signoff extract` write that netlist back to build/extracted, so merging from there merged the already merged netlist and left ng=1 on every device (echo read 16.3 dB). Magic's own extraction therefore comes from layout/extract.toml, which has no extracted key, and is copied aside before the merge.

`make extract` also writes Magic's netlist with the fingers apart as build/extracted/lna_core.fingers.spice, and both netlists carry each n-well's junction capacitance and have each resistor body's capacitance on the resistor's ends (see well_capacitance.md, resistor_bodies.md and device_forms.md).
