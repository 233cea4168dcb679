# No operating point for the finger-by-finger netlist

## Failure
`make datasheet` runs the noise bench once more on the extracted core written one device a finger (`-D form=fingers`), for the datasheet's comparison with the signed-off netlist of multi-finger devices. Since every bench starts from the shared seed, that run stopped at tt, ss_cold and ff_cold: the seed's own operating point, with INP held at half the supply, failed by Newton, dynamic and true gmin stepping and source stepping.

## Cause
The finger-by-finger netlist is the same circuit with several hundred more nodes, and ngspice's homotopies fold on it where they pass on the merged netlist. The cause of the fold was not found.

## Fix
Where the held point fails, the seed is solved again with 500 Newton iterations in place of 100 (`.option itl1=500`), with which ngspice reaches it by its transient op. That point serves as a seed alone: the deck's own op must still converge by Newton from it and pass the operating-point check. The signed-off benches never take this path in the clean-clone run of 815d47b. With it the finger-by-finger noise bench runs at tt, ss_hot and ss_cold (2.57 to 3.27 nV/rtHz), but at ff_cold the deck's own op still fails by Newton and every homotopy, so the datasheet gives that netlist's noise at the other three corners and says so.
