# Model distortion optimistic in the closed loop

## Failure
The first spot check of the long runs gave THD of -65.85 dBc on the model against -62.10 dBc on the extracted core, at tt, 5 MHz and 1.8 Vpp in the same deck, with the model's HD2 4 dB too low. The model bench had matched HD2 and HD3 within 0.2 dB in its own open-loop run.

## Cause
The open-loop distortion run drives INP with the small differential signal alone, while the servo holds INN, so the inputs carry almost no common-mode swing. In the closed loop both inputs follow INP, which swings by OUT over the gain (0.16 V peak at full scale). Driving the same open-loop run with that common-mode swing on both inputs raised the core's HD2 from -57.0 to -52.2 dBc at tt, and the model's terms did not carry it.

## Fix
The open-loop distortion run puts the closed loop's common-mode swing on both inputs, from the closed-loop gain and phase that the bench measures first, and the quadratic and cubic terms are fitted to that. The spot check now reads -62.70 dBc on the model against -62.10 dBc on the transistors.
