# Shorts when the output clamps were drawn

## Failure
The first drawing of Mclamp_p and Mclamp_n in the output-stage layout failed LVS three ways: GP was joined to VDD and GN to VSS, REFOK was joined to NOREF, and after the first two were mended the replica's source SP was joined to GN.

## Cause
With 1 um fingers the source strap, which the layout script draws across the whole device onto the rail, reached over the drain stub 0.4 um away. Both clamps sat in one column, so the bottom pins of REFOK and NOREF, 1 um wide, fell on lanes 0.8 um apart in the same gap. Placed beyond Rrepp, the clamps drew the GN track over Rrepp's upper terminal.

## Fix
The clamps have 4 um fingers, each has a column of its own so that REFOK and NOREF leave through different gaps, and the two columns stand beside the floating sources, where the GP and GN tracks already run. DRC and LVS of signoff/lna_core.toml pass.
