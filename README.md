# cowrie-echo

cowrie-echo is the receive low-noise amplifier of one element channel in a handheld ultrasound probe ASIC on IHP SG13G2. Its core, lna_core, is drawn, and the rest of the macro is still schematic.
It amplifies the transducer's echo by 15 dB from below 20 kHz to beyond 15 MHz with under 5 nV/rtHz at 5 MHz, runs on sg13_hv devices from a single 3.0 to 3.6 V supply over 0 to 85 C, and needs no trim.
A charge-injection test mode lets a wafer tester check each channel's feedback capacitor ratio and loop without a transducer. It does not check Cin, the input capacitor that sets the gain with Cf.

The datasheet, [doc/datasheet.md](doc/datasheet.md), describes the macro, its pins, its operating conditions and its characteristics over the corners.

## Results

Every figure below comes from `signoff run signoff/cowrie_echo.toml` as called by `make test` on this tree, unless it names another run. lna_core is the extracted layout and fbnet, testsw, vmid and wake are schematics with estimated wire loads. The extraction carries Magic's wiring capacitance, each n-well's junction capacitance from its drawn area and perimeter (scripts/wells.tcl), each poly resistor's body capacitance shared between its ends (scripts/bodies.tcl), and parallel fingers merged into one device of ng fingers (scripts/merge_fingers.tcl).
The specification's corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, 0 C) and ff_cold (3.6 V, 0 C), with IREF at 20, 18, 18 and 22 uA.

The table gives the sign-off run that `.ci/run` made on a clean clone of commit 815d47b (lna_core extracted, the other cells schematics); its whole result and time are in the CI time section. The two halved-tail fault entries are open in signoff/pending.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at 5 MHz (dB) | 14.5 to 15.5 | 15.09 | 15.07 | 15.07 | 15.11 |
| lower -3 dB frequency (kHz) | at most 20 | 7.81 | 6.50 | 5.34 | 10.88 |
| upper -3 dB frequency (MHz) | at least 15 | 48.3 | 35.7 | 41.4 | 62.5 |
| input noise at 5 MHz (nV/rtHz) | at most 5 (stretch 4) | 3.21 | 3.89 | 3.09 | 2.88 |
| loop phase margin (deg) | at least 55 | 67.7 | 67.9 | 69.0 | 66.6 |
| THD at 1.8 Vpp (dBc) | at most -40 (stretch -45) | -60.9 | -56.9 | -58.5 | -64.1 |
| supply power (mW) | at most 12, tt only | 8.35 | | | |
| echo burst gain (dB) | 14.5 to 15.5 | 15.09 | 15.07 | 15.07 | 15.11 |
| bias settling after 1 us, 10 us and 1 ms ramps (us) | at most 2 (own row) | 0.243 | 0.367 | 0.381 | 0.066 |
| OUT ringing during 10 us and 1 ms ramps, and on a slow fall (mV) | at most 20 (own rows) | 0, 0 | 6.1, 0 | 0, 0 | 0, 0 |
| HOLD release, 10 us and 1 ms ramps (V) | 1.8 to 2.5 (own row) | 2.203, 2.091 | 2.084, 1.951 | 2.485, 2.390 | 2.145, 2.038 |
| bias settling after a dip to 1.0 V (us), offset 5 us later (mV) | at most 2, at most 20 | 0.081, 1.2 | 0.114, 2.2 | 0.119, 2.4 | 0.056, 0.1 |
| seeded operating point against the end of a 10 us ramp (mV, %) | at most 5, at most 1 (own rows) | 1.6, 0.001 | 1.2, 0.004 | 3.1, 0.012 | 2.4, 0.006 |
| INP and OUT from VMID after 10 us, 100 us and 1 ms ramps (mV) | at most 20 (own row) | 1.80 to 1.91 | 2.75 to 2.97 | 2.56 to 2.60 | 0.92 to 1.05 |
| IREF open, supply current per operating current | at most 1 (own row) | 0.27 | 0.24 | 0.27 | 0.29 |
| least saturation margin (mV), Iq per IREF | at least 100, 31.5 to 42 | 140, 36.0 | 118, 33.8 | 117, 33.5 | 159, 38.3 |
| PSRR referred to INP at 1 kHz, 100 kHz, 1 MHz, 5 MHz (dB) | at least 12, 30, 30, 30 | 28.6, 64.2, 51.4, 37.5 | 30.0, 63.8, 48.7, 34.7 | 32.4, 64.3, 50.2, 36.3 | 26.0, 63.7, 53.5, 39.7 |
| test step error, wafer pad, 12 samples (%) | -5 to 5 | 0.51 to 0.58 | 0.74 to 0.82 | 0.80 to 0.87 | 0.13 to 0.21 |
| tester's sequence, 12 samples: step error (%), entry and exit offsets (mV) | -5 to 5, at most 20, at most 20 (own rows) | 0.02 to 0.14, 3.47, 2.70 | 0.11 to 0.22, 4.27, 3.02 | 0.21 to 0.31, 5.04, 2.47 | -0.21 to -0.08, 2.97, 3.82 |
| echo after the sequence, 12 samples: gain (dB), headroom (V) | 14.5 to 15.5, at least 0.2 (own rows) | 15.09, 0.73 | 15.06 to 15.07, 0.58 | 15.06 to 15.07, 0.58 | 15.11, 0.88 |
| overload recovery (us), echo 3 us later (dB) | at most 2, 14.5 to 15.5 | 0.93, 15.09 | 0.93, 15.07 | 0.93, 15.07 | 1.01, 15.11 |
| soa: terminal (V), excursion (V) | at most 3.8, at most 0.5 | 3.40, 0.22 | 3.12, 0.22 | 3.09, 0.38 | 3.70, 0.16 |
| model gain error (dB), fitted noise floor (nV/rtHz) | -0.3 to 0.3, at most 4.17 | 0.009, 3.10 | 0.021, 3.79 | 0.010, 3.00 | 0.006, 2.76 |
| open-loop HD2, HD3 of the core (dBc, lna_core.toml) | at most -42, -44 | -57.1, -68.7 | -54.2, -63.8 | -55.5, -64.5 | -59.1, -74.2 |

In normal mode the same TEST_IN step reaches OUT at no more than 1.9e-5 % of the test-mode step.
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
Outside CI too, `make model-fit` fits the model at the four corners, `make longrun` runs the long THD records, the echo train and the spot check on it and writes doc/longrun.md, and `make datasheet` (after `make test` and `make longrun` on the same tree) draws doc/plots and writes doc/datasheet.md from doc/datasheet.in. The committed doc/datasheet.md and doc/plots come from the clean-clone sign-off run of efd9b75 and the runs of `make datasheet` on b7d354f, drawn and written by the next commit's scripts/plots.tcl, scripts/datasheet.tcl and doc/datasheet.in, and doc/longrun.md from `make longrun` on 815d47b; between those commits only the seed's fallback for a held point that fails (never taken by the signed-off benches), the core counts, the datasheet target and documents changed.

## CI time

`.ci/run` prints each bench's ngspice analysis seconds (all corners, samples and fault reruns) against its budget in .ci/budgets, and its own wall and CPU time; timing never fails the run. The aim is 20 min of wall time on 8 cores and 100 CPU-min, and the specification's 30 min is the bar. Neither is met: the table below shows why.

| Run | Wall | CPU | Result |
|---|---|---|---|
| sign-off of commit 7723329 on this machine, other work beside it | 73 min (both configurations, one after the other) | 238 min | |
| `.ci/run` on a clean clone of b68c951, 8 cores, crossing and long runs niced beside it | 69 min 35 s | 233 min | SIGNOFF FAIL (one mismatch sample) |
| `.ci/run` on a clean clone of 815d47b, 8 cores, the long model runs niced beside its last 30 min | 45 min 45 s | 152 min | lna_core SIGNOFF PASS, cowrie_echo SIGNOFF OPEN (the two halved-tail fault entries) |
| `.ci/run` on a clean clone of efd9b75 (the macro's sign-off on every core), 8 cores, the datasheet's runs on 4 cores beside its first 10 min | 44 min 51 s | 164 min | the same |
| `.ci/run` on a clean clone of 908fa96, 8 cores, nothing beside it | 39 min 22 s | 158 min | the same (rows 986 s, faults 1,340 s, 8,556 analysis seconds) |

The run of efd9b75 read 9,890 analysis seconds against 8,011 for the same benches, because nine ngspice runs shared eight cores, with the datasheet's runs beside them for the first minutes; its rows took 1,128 s of wall time and its faults 1,531 s.

signoff runs a configuration's faults after its rows, and each fault's reruns one after the other. In the run of 815d47b the macro's 42 rows took 961 s of wall time on 7 cores and its faults 1,754 s, nearly all of it the HOLD-defeated fault: its eight startup runs (10 us and 1 ms ramps at four corners) follow each other, and each 1 ms ramp takes 310 to 450 s, because OUT rings through about 0.1 ms of the ramp at steps of 1 to 5 ns. That fault alone is about 29 min of wall time after 16 min of rows, so 30 min cannot be reached without dropping a corner of the fault, which the design keeps.

Analysis seconds of the run of 815d47b, largest first: testecho 1,947 s, hold_defeated fault 1,667 s, startup 1,255 s, mode 752 s, ramp 425 s, model 342 s, unclamped_edges fault 330 s, soa 297 s, teststep 200 s, overload 144 s, thd 132 s, echo 122 s, lna_core's openloop 100 s and startup 80 s; 8,011 s in all, against 10,162 s in the landing run of e5e162c. The cuts since e5e162c: mode runs at 4 ns after PWR_OK in place of 2 ns, teststep, soa, overload and the model bench keep their fine step only in the windows that are read, the startup bench's ramps leave the step to the truncation error below VDD = 1.0 V and its late-IREF and IREF-open runs before the period that is read, and lna_core's startup bench runs its ramp alone. ngspice 45 stops some resumed runs with "timestep too small" at the first points after the resume (doc/notes/startup_join.md): the command benches then run again at one step, which the 1 ms ramp at ff_cold of the HOLD-defeated fault needed, and testecho, whose split failed in one to nineteen of its 48 runs wherever it paused, runs at one step from end to end again.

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
Each bench prints its operating point before any figure, and the run fails unless that point converged by Newton with no transient fallback, INP and OUT lie within 20 mV of VMID, WAKE and HOLD are low, RDY and REFOK high, the tail carries its ratio to IREF (50, from the core's sizes) within 10 %, and the output stage its ratio (35) within -15 % to +20 %, since mismatch samples read 31.5 to 41.2. The margin bench leaves the output stage to its own row output_iq.
Where nothing is read yet (before PWR_OK in the power-up sequences, below VDD = 1.0 V on the startup bench's ramps, between the read windows of teststep, soa, overload and the model bench, the settling periods of the distortion runs) a transient leaves its step to the truncation error, then is stopped and resumed with the fine step, in one ngspice run (doc/notes/ci_time.md). A command bench whose resumed run ngspice stops with "timestep too small" runs it again at one step; testecho and the ramp bench keep one step (doc/notes/startup_join.md).
The startup, margin and soa benches are Tcl commands that find each device by its nets in the netlist that signoff gives them, write their own decks and fail when a device is missing. The soa bench finds every device of the macro, the core's and the schematic cells' alike, and holds every pair of terminals and every node to the device ratings.

The figures under Caught by come from the faults check of the clean-clone run of 815d47b.

| Fault | Patch | Caught by |
|---|---|---|
| both nulling resistors shorted, in comp's schematic and in the layout | tests/faults/short_nulling_resistors.patch | phase_margin: 53.13 deg at ff_cold, and one more corner under 55 deg |
| the first stage's via loop stops one column short | tests/faults/layout_slip.patch | lvs of signoff/lna_core.toml |
| the first stage's tail with 25 fingers in place of 50, in ota_fc's schematic and in the layout | tests/faults/halved_tail.patch | output_iq: 14.46 IREF at ss_cold against at least 31.5 (halved_tail_iq). The entries on model_noise_floor and noise_5mhz are listed in signoff/pending, because the operating-point check now stops those benches on the patched copy |
| the four TEST_EN edge clamps removed from wake | tests/faults/unclamped_edges.patch | soa_terminal: 7.14 V at ff_cold against 3.8 |
| HOLD never asserted, in bias's schematic and in the layout | tests/faults/hold_defeated.patch | ramp_ripple at 10 us and 1 ms: 297.8 to 431.8 mV over the eight runs |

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
