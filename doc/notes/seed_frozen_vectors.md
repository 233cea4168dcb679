# Startup branch currents frozen after the seeded start

## Failure
With the seeded operating point in place, the startup bench at tt read a settling time of 0.069 us after the 1 us ramp against 0.243 us before, and 0.471 us against 0.615 us after the late IREF, with the same final currents. In its ramp table every branch current (the tail, the sinks, the replicas and the output stage) stayed at its operating-point value for the whole transient, and only the supply probes moved.

## Cause
ngspice keeps a device vector (`@n...[ids]`) that was saved before a sourced script at the value it had when the script ran, in every later analysis. The bench saved its branch currents before `op`, and the operating-point check is a script that the deck sources after `op`. Node voltages and source currents are not affected, so the plain decks, which save no device vectors, kept their waveforms (mode at tt matches the unchanged tree's within 1.2 nV over its 9,209 points).

## Fix
The startup bench saves its device vectors again after the check. Its figures at tt then equal the unchanged tree's in every digit printed (settling 0.243 us at 1 us, 0.615 us after the late IREF). opstart::check says so beside its line, for any bench that saves device vectors later.
