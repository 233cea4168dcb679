# cowrie-echo

cowrie-echo is the receive low-noise amplifier of one element channel in a handheld ultrasound probe ASIC on IHP SG13G2. Its core, lna_core, is drawn, and the rest of the macro is still schematic.
It amplifies the transducer's echo by 15 dB from below 20 kHz to beyond 15 MHz with under 5 nV/rtHz at 5 MHz, runs on sg13_hv devices from a single 3.0 to 3.6 V supply over 0 to 85 C, and needs no trim.
A charge-injection test mode lets a wafer tester check each channel's feedback capacitor ratio and loop without a transducer. It does not check Cin, the input capacitor that sets the gain with Cf.

The datasheet, [doc/datasheet.md](doc/datasheet.md), describes the macro, its pins, its operating conditions and its characteristics over the corners.

## Results

Every figure below comes from `signoff run signoff/cowrie_echo.toml` as called by `make test` on this tree, unless it names another run. lna_core is the extracted layout and fbnet, testsw, vmid and wake are schematics with estimated wire loads. The extraction carries Magic's wiring capacitance, each n-well's junction capacitance from its drawn area and perimeter (scripts/wells.tcl), each poly resistor's body capacitance shared between its ends (scripts/bodies.tcl), and parallel fingers merged into one device of ng fingers (scripts/merge_fingers.tcl).
The specification's corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, 0 C) and ff_cold (3.6 V, 0 C), with IREF at 20, 18, 18 and 22 uA.

The table below has not yet been rewritten for this tree: it gives the sign-off run of commit 349bd6d. `signoff run` on this tree ends SIGNOFF PASS on both configurations, with gain, noise and phase margin as below, f_low 5.3 to 10.9 kHz, PSRR at 1 kHz 26.0 to 32.4 dB, THD -56.9 dBc at ss_hot, HOLD's release 1.88 to 2.40 V, at most 3.75 V between two terminals of any device and at most 0.46 V beyond a rail (soa), and IREF-open current at most 0.29 of the operating current.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at 5 MHz (dB) | 14.5 to 15.5 | 15.09 | 15.07 | 15.07 | 15.11 |
| lower -3 dB frequency (kHz) | at most 20 | 8.24 | 6.86 | 5.63 | 11.48 |
| upper -3 dB frequency (MHz) | at least 15 | 48.5 | 35.8 | 41.5 | 62.8 |
| input noise at 5 MHz (nV/rtHz) | at most 5 (stretch 4) | 3.21 | 3.89 | 3.09 | 2.88 |
| loop phase margin (deg) | at least 55 | 67.8 | 68.1 | 69.1 | 66.7 |
| bias settling after a 10 us ramp (us) | at most 2 | 0.003 | 0.003 | 0.003 | 0.003 |
| bias settling after 1 us, 10 us and 1 ms ramps (us) | at most 2 (own row) | 0.256 | 0.391 | 0.408 | 0.067 |
| bias settling after a dip to 1.0 V (us) | at most 2 (own row) | 0.078 | 0.102 | 0.163 | 0.054 |
| INP and OUT from VMID 5 us after the dip (mV) | at most 20 (own row) | 1.8 | 2.8 | 3.2 | 0.5 |
| OUT ringing during 10 us and 1 ms ramps (mV) | at most 20 (own row) | 0 | 0 | 0 | 0 |
| THD at 1.8 Vpp (dBc) | at most -40 (stretch -45) | -62.1 | -57.9 | -59.6 | -65.4 |
| supply power (mW) | at most 12, tt only | 8.34 | | | |
| test step error, 12 mismatch samples (%) | -5 to 5 | 0.51 to 0.57 | 0.74 to 0.80 | 0.79 to 0.86 | 0.13 to 0.20 |
| echo burst gain (dB) | 14.5 to 15.5 | 15.09 | 15.06 | 15.07 | 15.11 |
| echo gain after power-up (dB) | 14.5 to 15.5, tt only | 15.09 | | | |
| INP and OUT from VMID after 10 us, 100 us and 1 ms ramps (mV) | at most 20 (own row) | 2.42 to 2.52 | 3.26 to 3.48 | 3.40 to 3.43 | 1.42 to 1.55 |
| tester's sequence: step error, 12 samples (%) | -5 to 5 (own row) | -0.55 to -0.48 | -0.43 to -0.36 | -0.34 to -0.27 | -0.82 to -0.75 |
| tester's sequence: OUT from VMID after entry / exit (mV) | at most 20 (own rows) | 4.8 / 6.3 | 5.4 / 7.4 | 4.6 / 5.9 | 4.9 / 9.6 |
| tester's sequence: echo gain (dB), least headroom (V) | 14.5 to 15.5, at least 0.2 (own rows) | 15.09, 0.73 | 15.06, 0.58 | 15.06, 0.58 | 15.11, 0.88 |
| least saturation margin, at rest and under 1.8 Vpp (mV) | at least 100 (own row) | 141 | 119 | 118 | 159 |
| output quiescent current per unit of IREF | 31.5 to 42 (own row) | 36.0 | 33.8 | 33.5 | 38.3 |
| PSRR referred to INP at 1 kHz (dB) | at least 12 (own row) | 18.5 | 19.6 | 21.6 | 16.4 |
| PSRR referred to INP at 100 kHz, 1 MHz, 5 MHz (dB) | at least 30 (own rows) | 65.3, 51.5, 37.6 | 64.3, 48.8, 34.8 | 64.7, 50.3, 36.4 | 66.5, 53.5, 39.8 |
| overload: recovery after a burst 10 times full scale (us) | at most 2 (own row) | 0.93 | 0.93 | 0.93 | 1.01 |
| overload: echo gain 3 us later (dB), OUT from VMID before it (mV) | 14.5 to 15.5, at most 20 (own rows) | 15.09, 2.1 | 15.06, 0.1 | 15.07, 0.8 | 15.11, 4.6 |
| model gain error at 5 MHz (dB) | -0.3 to 0.3 | 0.008 | 0.020 | 0.009 | 0.005 |
| model's fitted white noise floor (nV/rtHz) | at most 4.17 (own row and goal) | 3.10 | 3.79 | 2.99 | 2.76 |

The tester's sequence figures give the worst of 12 mismatch samples. In normal mode the same TEST_IN step reaches OUT at no more than 1.9e-5 % of the test-mode step.
Extraction raises the noise at ss_hot from 3.50 nV/rtHz on the schematic to 3.89 nV/rtHz.
From `signoff run signoff/lna_core.toml`, which checks the drawn core's layout (DRC, LVS, extraction) and runs its own benches on the extracted core, with fbnet as the open-loop bench's load and the schematic cells around it in the startup bench: bias settling 0.003 us at every corner, open-loop HD2 -54.1 dBc and HD3 -63.9 dBc at ss_hot (own rows, at most -42 and -44 dBc), and no extracted capacitance between OUT and INP (own row, at most 3 fF).
The model rows come from the model bench, which fits model/lna_ota.va to the extracted core at each corner and compares the two in the same macro; the fitted parameters are in the datasheet.
The crossings of the specification's ranges are in doc/crossings.md, and the long runs on the model (THD from 1 to 15 MHz, a train of echoes) are in doc/longrun.md.

## Building and testing

```
make        # netlists, the layout, its merged extraction, the model, and the tt characterisation table
make test   # tcltest cases of the scripts, then signoff run on every configuration
```

`make` needs xschem, ngspice, Magic, netgen, the klayout module of $PYTHON_EXE and the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk).
`make layout` writes build/layout/lna_core.gds, and `make extract` writes build/extracted/lna_core.merged.spice, which both configurations simulate, and build/extracted/lna_core.fingers.spice, the same netlist with one device a finger (`-D form=fingers` selects it).
`.ci/run` installs what is missing from Debian's packages and calls `make test`, then prints the analysis seconds of each bench and signoff/pending.
`crossings/run.sh` runs the shortest benches at the crossing corners, outside CI.
Outside CI too, `make model-fit` fits the model at the four corners, `make longrun` runs the long THD records, the echo train and the spot check on it and writes doc/longrun.md, and `make datasheet` (after `make test` and `make longrun` on the same tree) draws doc/plots and writes doc/datasheet.md from doc/datasheet.in.

## Design

The amplifier is non-inverting with capacitive feedback around a two-stage OTA, so the gain is 1 + Cin/Cf with Cin = 37 and Cf = 8 matched cap_cmim units.
An rhigh T-network closes the loop at DC with a gain of 1.4 and returns to VMID, so OUT sits at mid-supply without a common-mode circuit.
The OTA is a PMOS-input folded cascode with a class-AB output stage, Miller compensation with nulling resistors, and a cascode bias generator on its own supply pin.
At power-up a precharge cell holds INP at VMID and OUT at INN until the bias loop conducts and the supply supervisor asserts PWR_OK.

## Block diagram

```
              Rbias                   vmid: VDD/2, rhigh divider and 20 pF
  INP o---+---/\/\/---+--- VMID <-----------------------------------------+
          |           |                                                   |
          |     +-----|------------- lna_core (drawn) -----------------+  |
          +-----|--> ota_fc --GP,GN--> ota_ab --+---------------------|--+---o OUT
                |    ^ INN     ^ VBP, VBN       |  comp: Cc, Rz to GP, GN |
                |    |  HOLD   bias <-- IREF    |  RDY --> wake           |
                +----|--------------------------|-------------------------+
                     |                          |
  fbnet:  INN --Cin-- VSS,  OUT --Cf-- INN,  OUT --Rf2-- T --Rf1-- INN,  T --Rdc-- VMID
  testsw: TEST_IN --Ctest-- TC --gate (TEST_EN)-- INN, TC held at VTC while TEST_EN is low,
          VTC tied to VMID while WAKE is high
  wake:   WAKE from RDY and PWR_OK; while WAKE is high or for 0.3 us after a TEST_EN edge,
          OUT is tied to INN through 10 kOhm; while WAKE is high INP and a fast divider go to VMID
```

| Block | Form | Contents |
|---|---|---|
| ota_fc | xschem | PMOS input pair in repeated instances, tail with its HOLD switch, degenerated NMOS folding sinks, NMOS and PMOS cascodes, high-compliance PMOS cascode mirror |
| ota_ab | xschem | class-AB output pair, floating current source, two replica bias stacks |
| comp | xschem | Miller capacitors (cap_cmim) with nulling resistors (rppd) from OUT to GP and GN |
| bias | xschem | cascode bias generator from IREF with start-up device, RDY, and a supply detector that drives HOLD, on supply pin VDDB |
| fbnet | xschem | Cin, Cf, T-network (Rf1, Rf2, Rdc), Rbias, estimated wire loads and OUT-to-INP coupling |
| testsw | xschem | Ctest, transmission gate, shunt to VTC, VTC divider and decoupling, VTC precharge switch, control inverter |
| vmid | xschem | rhigh divider from VDD with cap_cmim decoupling |
| wake | xschem | WAKE delay from RDY and PWR_OK, Schmitt trigger, TEST_EN edge detectors, precharge switches, fast VMID divider |
| lna_core | SPICE, Magic Tcl layout | ota_fc, ota_ab, comp and bias, drawn by layout/lna_core.tcl |
| cowrie_echo | SPICE | the macro: lna_core, fbnet, testsw, vmid and wake |

## Ports

| Port | Direction | Description |
|---|---|---|
| INP | input | transducer input, biased at VMID through Rbias (5 MOhm) |
| OUT | output | amplifier output at VMID, drives 5 pF and the next stage |
| TEST_IN | input | tester step input of the test capacitor; tie to VSS in the application |
| TEST_EN | input | VDD-level CMOS, high selects test mode |
| IREF | input | reference current pushed into the macro, 20 uA nominal, within 10 % over corners; the macro stays off while it is missing |
| PWR_OK | input | VDD-level CMOS from the chip's supply supervisor, asserted once VDD has settled, low whenever VDD is below 2.7 V |
| VDD, VSS | supply | 3.0 to 3.6 V |

In test mode a 100 mV step at TEST_IN gives a -100 mV step at OUT, read 150 ns after the edge, because Ctest equals Cf.
TEST_EN may rise any time after WAKE has fallen and fall at least 2 us later, with TEST_IN high or low. Each edge ties OUT to INN for about 0.3 us, so OUT is back at VMID well within 2 us. TEST_EN must be low during supply ramps and dips and must not change while the channel receives, because an edge in the middle of an echo leaves OUT off VMID for tens of microseconds.
WAKE falls about 1 us after RDY and PWR_OK are both high, so PWR_OK must not be asserted before the supply has settled.
Until the supply passes 2.08 to 2.49 V over the corners on a 10 us ramp (1.95 to 2.39 V on a 1 ms ramp) HOLD keeps the input tail off, so the amplifier cannot ring while the output stage is starved during a ramp or a dip. On a falling supply HOLD is asserted again at 1.82 to 2.28 V.
PWR_OK must be low whenever VDD is below 2.7 V, and below 2.7 V the supply must fall no faster than 1 V/us. A droop that stays above 2.7 V may leave PWR_OK high.
With IREF missing the bias and the output stage stay off and WAKE stays high, and the macro draws under 0.3 of its operating current.

## Layout

![lna_core](doc/lna_core.png)

lna_core is 630.4 x 134.6 um (84,846 um2 by signoff's area figure), drawn by one Magic Tcl script from the kit's device generators with every wire placed by its coordinates.
The input pair's eight quarters form a common-centroid array (ABBA over BAAB) with a dummy at each row end, on an n-well tied to the tail, and INP reaches it along a VSS-shielded track from the left edge.
The folding sinks, the cascodes and the top mirror are interdigitated in pairs. comp's eight units form one array beside the output pair, with OUT leaving at the right edge.
The bias generator sits in a strip below on its own VDDB pin.
doc/lna_core.png is made from the layout by `make doc/lna_core.png`.

## Sign-off

The project needs `signoff`, which runs the benches in `benches/` and the command benches in `scripts/` at the corners of the locked limits and holds every figure to the specification's limits.
Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, the project's one list of what is not met or not built yet, each with its reason.

signoff/cowrie_echo.toml judges the macro with lna_core extracted. signoff/lna_core.toml judges the drawn core: DRC, LVS and extraction of its layout, and bias settling, open-loop distortion and OUT-to-INP coupling on the extracted core, which its benches place in the macro's schematic cells (startup) or load with fbnet (openloop).
Every bench starts from one shared seed, `scripts/opstart.tcl`: the deck's own circuit is first solved with INP held at half the supply, which keeps the input pair in its range through gmin stepping, and every node of that solution becomes a nodeset of the deck, whose operating point then converges by Newton. ngspice's own homotopy folds at VMID's 7 MOhm half at ff_hot_wcs, which is why the seed exists.
Each bench prints its operating point before any figure, and the run fails unless that point converged by Newton with no transient fallback, INP and OUT lie within 20 mV of VMID, WAKE and HOLD are low, RDY and REFOK high, and the tail and the output stage carry their ratio to IREF (50 and 35, from the core's sizes) within 10 %. The margin bench leaves the output stage to its own row output_iq.
Where nothing is read yet (before PWR_OK in the power-up sequences, the lead-in of the distortion runs) a transient leaves its step to the truncation error, then is stopped and resumed with the fine step, in one ngspice run (doc/notes/ci_time.md).
The startup, margin and soa benches are Tcl commands that find each device by its nets in the netlist that signoff gives them, write their own decks and fail when a device is missing. The soa bench finds every device of the macro, the core's and the schematic cells' alike, and holds every pair of terminals and every node to the device ratings.

| Fault | Patch | Caught by |
|---|---|---|
| both nulling resistors shorted, in comp's schematic and in the layout | tests/faults/short_nulling_resistors.patch | phase_margin: 53.3 deg at ff_cold, and one more corner under 55 deg |
| the first stage's via loop stops one column short | tests/faults/layout_slip.patch | lvs of signoff/lna_core.toml |
| the first stage's tail with 25 fingers in place of 50, in ota_fc's schematic and in the layout | tests/faults/halved_tail.patch | output_iq: 14.9 IREF at ss_hot against at least 31.5 (halved_tail_iq). The entries on model_noise_floor and noise_5mhz are listed in signoff/pending, because the operating-point check now stops those benches on the patched copy |
| the four TEST_EN edge clamps removed from wake | tests/faults/unclamped_edges.patch | soa_terminal: 7.14 V at ff_cold against 3.8 |
| HOLD never asserted, in bias's schematic and in the layout | tests/faults/hold_defeated.patch | ramp_ripple at 10 us and 1 ms: 328.9 mV at tt on the 1 ms ramp |

| Bench | Figures | Run |
|---|---|---|
| ac | gain_5mhz_db, f_low_khz, f_high_mhz | AC analysis, OUT over INP, transducer source, 5 pF load |
| noise | vn_5mhz_nv | output noise over the gain at 5 MHz, transducer resistance noiseless |
| loop | pm_deg | Tian's double injection between lna_core's OUT and everything it drives |
| startup | settle_us, ripple_mv, release_v, seed_match_mv, seed_match_pct, dip_settle_us, dip_offset_mv, droop_out_mv, fall_ripple_mv, assert_v, iref_open_ratio, late_settle_us, late_out_mv | command: supply ramp of tramp (10 us unless set) at a largest step of 20 ns; VDD and VDDB pin currents, tail, both folding sinks, both replica stacks and the output device, each held to its operating point at full supply; OUT's ringing while WAKE is high; the supply at which HOLD releases; the seeded operating point against the end of the 10 us ramp. With the 10 us ramp also a dip to 1.0 V for 5 us with PWR_OK low, a droop of 0.3 V for 5 us with PWR_OK high, a slow fall to 1.0 V and back with PWR_OK low below 2.7 V for OUT's ringing and HOLD's levels, IREF open, and IREF arriving 50 us after PWR_OK |
| margin | margin_mv, iq_ua, iq_per_iref | command: VDS less VDSAT of 31 devices at rest and under 1.8 Vpp at 5 MHz; output quiescent current |
| thd | thd_dbc, hd2_dbc, hd3_dbc | 1.8 Vpp at OUT, 8 coherent periods after 4 to settle, linearised to a 0.25 ns grid, Hann window |
| power | power_mw | supply ramp, average supply power 2 to 5 us after WAKE falls, IREF included |
| teststep | error_pct, feedthrough_db | 100 mV TEST_IN step with a 5 ns edge from 50 Ohm, INP on a 1 pF pad, read 150 ns after the edge; with TEST_EN low, TEST_IN to OUT by AC analysis, largest from 20 kHz to 15 MHz |
| echo | gain_db | full-scale 12-cycle 5 MHz burst from the transducer, from the operating point |
| powerup | gain_db | 10 us supply ramp, WAKE, a test-mode excursion, then a full-scale burst |
| ramp | offset_mv | INP and OUT against VMID 5 us after PWR_OK, for 10 us, 100 us and 1 ms ramps |
| mode | step_error_pct, entry_offset_mv, exit_offset_mv | INP on its 1 pF wafer pad: 10 us ramp, TEST_EN high at 12 us, a 100 mV step at 13 us read at 150 ns, exit at 15 us with TEST_IN high; entry offset read before the step, exit offset 2 us after the exit |
| testecho | gain_db, headroom_v | the same sequence with the transducer on INP, then a full-scale echo at 18 us |
| toggle | offset_mv, recovery_us | TEST_EN high for 0.5 us in the middle of a full-scale echo, tt, for the datasheet only (no row) |
| psrr | psrr_1khz_db, psrr_100khz_db, psrr_1mhz_db, psrr_5mhz_db | supply to OUT over INP to OUT, each by AC analysis |
| openloop | hd2_dbc, hd3_dbc | lna_core alone at 1.8 Vpp and 5 MHz, loaded by 5 pF and fbnet, DC point held by a lag-lead servo |
| coupling | out_inp_ff | command: capacitance between OUT and INP in the extracted netlist |
| soa | terminal_v, excursion_v | command: every device of the macro found by its nets; a 10 us ramp and a dip to 1.0 V at 1 V/us with PWR_OK from a supervisor at 2.7 V, the tester's sequence on the pad with TEST_EN glitches of 0.1 and 0.5 us, and a burst 10 times full scale; the largest voltage between two terminals of any device and the largest excursion of any node beyond a rail |
| overload | recovery_us, gain_db, baseline_mv | a 12-cycle 5 MHz burst 10 times full scale from the transducer, then a full-scale echo 3 us after it |
| model | gain_error_db, vn_fit_nv, gbw_fit_mhz, cpu_ratio and the fitted parameters | command: open-loop AC, two admittance runs, noise, an overdriven step and open-loop distortion of the core, the fit, then the macro around the fitted model and around the transistors |

## Reference documents

- Design of a Low-Power Low-Noise Amplifier for Ultrasound Medical Imaging, University of Pavia master's thesis, section 3.1 (capacitive feedback with a resistive T-network, folded cascode with class-AB output).
- H. Choi, Design of Preamplifier for Ultrasound Transducers, Sensors 2024, section 3.2 (preamplifiers for piezoelectric transducers).
