Design review
=============

The plan was checked against the specification before design by working concrete cases through it (headroom, range, stability and start-up at the worst corner, the power-up sequence and the CPU time of the longest run).
Cases 1 to 11 come from that check, and the plan already carried their fixes when design began.
Cases 12 to 14 were raised later from the plan and the specification, without simulation, and each was then run on the shortest bench that shows it where the part exists.
Cases 15 to 24 come from reading the schematic's waveforms and operating points, with held-out benches, and from the crossings of the specification's ranges.
Cases 25 to 27 come from the model, its fit and its long runs, and from the datasheet's overload figure.
Cases 28 to 38 come from a third reading of the extracted core (netlists, layout, model, scripts and operating points) with held-out runs: sequences, mismatch seeds that the project had not used, extraction, loop and crossings.
Cases 39 to 49 come from a fourth reading of the macro made safe, as landed: the new circuits in wake and bias, the soa, startup and crossing results, and a clean clone's whole CI, with held-out runs of the sequences, a 1 ms ramp at ff_hot_low and the ac bench at ff_hot_wcs.
The last two columns name the bench or test that covers each case and what its run gave.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 15 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The THD budget used the loop gain at 5 MHz. A harmonic is reduced by the loop gain at its own frequency, which at ss_hot is about 6 dB at 10 MHz and 3 dB at 15 MHz, so an output stage at -24 dBc gives about -26 dBc closed loop.
     - blocks thd_5mhz
     - Budget each harmonic at its own frequency, with the loop crossover at 35 MHz (tt). The thd bench prints HD2 and HD3 next to THD.
     - thd bench, every corner
     - Run with the extracted core. Worst THD -57.9 dBc at ss_hot. The open-loop run of the extracted core alone (openloop bench, own rows in signoff/lna_core.toml) gives HD2 -54.1 dBc and HD3 -63.9 dBc at ss_hot against -42 and -44 dBc.
   * - 2
     - After the supply ramp INP settles through Rbias into the transducer's 62 pF (310 us) and INN through the T-network into Cin, so OUT sits at a rail and every amplifier current is off its final value for hundreds of microseconds.
     - blocks bias_settle
     - The wake cell precharges INP to VMID, ties OUT to INN through 10 kOhm and drives VMID from a 5 kOhm divider until about 1 us after the bias loop conducts.
     - startup bench, every corner; powerup bench, tt
     - Run with the extracted core. Every current read is within 1 % of its operating point 0.003 us after a 10 us ramp at every corner, and the echo after power-up reads 15.09 dB at tt.
   * - 3
     - With the bias generator on the amplifier's supply pin its 0.2 mA is lost in the 2.6 mA pin current, so a bench that reads pin currents cannot see it settle.
     - blocks bias_settle
     - The bias generator has its own supply pin VDDB. The startup bench reads VDDB and VDD through 0 V probes in its own top.
     - startup bench
     - Run with the extracted core. Every current read is within 1 % of its final value 0.003 to 0.004 us after the ramp at every corner, and the echo after power-up reads 15.09 dB at tt.
   * - 4
     - A millisecond power-up run at 1 ns steps would use the whole sign-off time.
     - costs CI time
     - The precharge keeps powerup near 20 us. Every transient sets its maximum step, and CI prints the analysis seconds of each bench.
     - CI log
     - Run. With the extracted core (fingers merged) the mode bench takes 769 s of analysis over 48 runs, the model bench 413 s over its 32 decks, openloop 257 s over 4, teststep 217 s over 48, startup 167 s over 24, overload 130 s over 4 and ramp 96 s over 12; every other bench takes under 60 s. A clean clone's .ci/run took 8 min 39 s on 8 cores (50 CPU-minutes), both planted circuit faults included.
   * - 5
     - Subtracting the input pair's Cgs from Cin cuts the gain to 14.71 dB, because Cgs is bootstrapped in the non-inverting connection.
     - costs gain margin
     - Cin stays 37 units.
     - ac bench, every corner
     - Run with the extracted core. 15.07 to 15.11 dB over the corners.
   * - 6
     - A halved input tail was expected to raise the noise only to about 4.3 nV/rtHz, and the model refits to it, so the planted fault seemed to fail no row. In fact it fails the specification's noise_5mhz at ss_hot (case 38).
     - blocks the fault check
     - The model bench prints its fitted white noise floor vn_fit_nv, held by an own row and a goal 10 % above its worst corner (4.17 nV/rtHz against 3.79 at ss_hot). The halved tail is a planted fault, patched in ota_fc's schematic and in the layout script.
     - model bench, every corner (own row model_noise_floor, goal); noise bench; fault tests/faults/halved_tail.patch in two entries, one for each row
     - Run with the extracted core. The fitted floor is 2.76 to 3.79 nV/rtHz over the corners. With the halved tail patched in, the faults check read 5.28 nV/rtHz at ss_hot and 4.23 at tt, beyond 4.17, so the fault was caught. Since the operating-point check holds the output stage to its ratio to IREF (case 47), the patched copy stops the model and noise benches at their operating point (output stage at 14.9 IREF), so both entries stand in signoff/pending, and the entry halved_tail_iq catches the patch on output_iq.
   * - 7
     - A shunt that tied TC to VMID in normal mode moved VMID by 26 mV for a 100 mV TEST_IN step, and OUT by about 3 mV.
     - minor
     - TC is held at VTC, a divider of its own with its own decoupling.
     - teststep bench (feedthrough_pct), every corner
     - Run. At most 2.1e-5 % of the test-mode step.
   * - 8
     - A Verilog-A OTA without input capacitance reads 0.06 to 0.10 dB low with the same feedback network.
     - costs model margin
     - The model carries a capacitance from each input to VSS and one between the inputs, fitted from two admittance runs of the core.
     - model bench, every corner (row model_agreement)
     - Run with the extracted core. cinp and cinn are 0.23 pF and cdiff 1.14 to 1.26 pF, and the model's gain at 5 MHz is within 0.005 to 0.020 dB of the transistors' at every corner.
   * - 9
     - The output pole was budgeted at tt. At ff_cold the crossover rises more than the output pole, so the margin rests on the nulling resistor.
     - costs phase margin
     - Output pole at least twice the crossover at ff_cold, with the nulling resistor sized there.
     - loop bench, every corner
     - Run with the extracted core. 66.7 deg at ff_cold, the lowest of the four corners. With both nulling resistors shorted in the schematic and the layout (the planted fault) ff_cold falls to 53.3 deg.
   * - 10
     - Noise at 85 C used strong-inversion scaling. In moderate inversion the pair's gm falls to 4.6 mS at ss_hot and the noise reaches 3.94 nV/rtHz.
     - minor
     - Input tail raised to 1.0 mA.
     - noise bench, every corner
     - Run. 3.89 nV/rtHz at ss_hot with the extracted core, the worst corner (3.50 on the schematic), after the folding sinks' degeneration was halved for headroom (case 23).
   * - 11
     - A failed operating point becomes ngspice's transient operating point, which can leave INP near 0 V and OUT at VSS, and the loop bench then linearises an output stage in triode.
     - blocks phase_margin silently
     - Every bench prints its operating point, and its post script fails the run unless the point converged without the transient fallback and INP and OUT lie within 20 mV of VMID.
     - every bench; tcltest opcheck-nonconverged
     - Run. Every bench at every corner passes the check. The check rejected 3 of 12 teststep samples before the simulator options were mended, and every teststep sample again once the first TEST_EN edge detector was added (see the design notes).
   * - 12
     - WAKE ended a fixed delay after RDY, which only shows that the bias loop conducts. With a 100 us ramp RDY rises near 2 V, WAKE falls near 61 us and VDD/2 still has 0.65 V to rise, which INP follows only through Rbias. INP and OUT end up 0.6 to 0.7 V low and a full-scale echo clips.
     - blocks the echo after slow ramps
     - The macro has a PWR_OK input from the chip's supply supervisor. The WAKE delay starts only when RDY and PWR_OK are both high.
     - ramp bench (own row precharge_ramp) with 10 us, 100 us and 1 ms ramps, every corner
     - Run with the extracted core. At most 3.48 mV (ss_hot, 1 ms ramp).
   * - 13
     - The startup bench read only pin currents. The folding sinks take a fixed current and the PMOS mirror supplies the rest, so a tail 10 % low moves no pin current. The final value was also taken 10 us after the ramp, while INP settles in 310 us.
     - blocks bias_settle
     - The startup bench also reads the tail and both folding sinks, and holds every current to its operating point at full supply rather than to the end of the record.
     - startup bench
     - Run. The startup bench now also reads both replica stacks and the output device, found by their nets. Every current is within 1 % of its operating point 0.003 us after a 10 us ramp at every corner.
   * - 14
     - Gain, band, noise, phase margin and bias settling must hold on the extracted core, but the benches instantiate the schematic, so a few degrees of layout phase loss at ff_cold would pass unseen.
     - blocks sign-off of the drawn core
     - Once lna_core is drawn, the ac, noise, loop and startup benches take its extracted netlist at every corner and fail without it, and lna_core gets its own configuration of kind analog.
     - every bench of signoff/cowrie_echo.toml; signoff/lna_core.toml
     - Run. lna_core is drawn and both configurations simulate its extracted netlist (Magic's capacitance, fingers merged) at every corner; the results table in the README gives each figure. signoff/lna_core.toml passes DRC, LVS and its rows.
   * - 15
     - In the powerup run TEST_EN rose 3 us after WAKE fell while VTC still lagged the ramp by 0.8 V, so Ctest dumped it into INN and OUT jumped from 1.65 to 2.55 V. OUT then decayed only through the T-network, an exit with TEST_IN high left -100 mV on OUT, and the echo after the test clipped at ss_hot (14.68 dB).
     - blocks test_step in the tester's sequence, and the echo after a test
     - VTC is tied to VMID while WAKE is high. Each TEST_EN edge closes the 10 kOhm tie between OUT and INN for about 0.3 us, from two RC edge detectors and the precharge gate in wake.
     - mode bench, every corner, 12 mismatch samples (own rows mode_step, mode_entry, mode_exit, mode_echo, mode_headroom)
     - Run with the extracted core. Step error -0.82 to -0.27 %, OUT within 5.4 mV of VMID before the step and 9.6 mV 2 us after the exit, echo 15.06 to 15.11 dB with its peaks at least 0.58 V from either rail.
   * - 16
     - OUT rang at about 13 MHz with 0.2 to 0.4 Vpp while VDD passed 1.15 to 1.8 V with WAKE high, at tt and ss_hot; a 1 ms ramp stretched it over about 200 us.
     - costs reliability at power-up
     - A supply detector in bias holds HOLD high below 2.3 to 2.6 V, and HOLD opens a switch in series with the input tail (see the design notes).
     - startup bench, ripple_mv, 10 us and 1 ms ramps, every corner (own row ramp_ripple)
     - Run with the extracted core. 0 mV at every corner and ramp, against 341 mV when the figure is taken on the oscillating run.
   * - 17
     - Mtop1 and Mtop2 had 93 mV of saturation margin at tt and went into triode under 1.8 Vpp at ss_hot. Mrepp_src was in triode at 3.0 V, and Iq spread from 604 to 873 uA.
     - costs margin (gain, THD, Iq)
     - Mtop 120 um, the P-side floating devices' bodies on their sources, Mout_n in the replica's 6 um fingers, and cascode biases that follow the transistors (see the design notes and case 23).
     - margin bench, every corner (own rows saturation_margin and output_iq)
     - Run with the extracted core. Least margin 118 mV (ss_cold, Mtop under signal), and at least 116 mV at every crossing. Iq 33.5 to 38.3 times IREF.
   * - 18
     - Start-up was exercised only by fast ramps, whose bias follows the supply (0.003 us). Without the start-up device the tail stays off at ss_cold.
     - costs coverage of bias_settle
     - The startup bench runs 1 us, 10 us and 1 ms ramps and a dip to 1.0 V for 5 us with PWR_OK low.
     - startup bench, every corner (own rows startup_ramps, supply_dip, dip_offset)
     - Run with the extracted core. 1 us ramps settle in 0.07 to 0.41 us, the dip in 0.05 to 0.16 us, and INP and OUT are within 3.2 mV of VMID 5 us after the supply returns.
   * - 19
     - The startup bench probed devices by their schematic names, which an extracted netlist renumbers, and any ngspice error voids the run.
     - blocks bias_settle on the extracted core
     - startup and margin are command benches that find each device by its nets in the netlist that signoff gives them, add up split devices, leave out dummies and fail when one is missing.
     - tcltest cases in tests/devices.test; startup and margin on the extracted core
     - Run. Both benches run on the extracted core at every corner.
   * - 20
     - A configuration of kind analog must include a locked limits file of its own name.
     - blocks sign-off of the drawn core
     - signoff/lna_core.toml includes the locked signoff/lna_core.limits.toml and adds DRC, LVS, extraction and its own rows.
     - signoff run signoff/lna_core.toml
     - Run. SIGNOFF PASS, with the layout slip caught by lvs.
   * - 21
     - At wafer test INP floats on 1 pF behind Rbias, so each fF from OUT to INP adds about 0.33 % of test-step error.
     - costs margin of test_step
     - INP at the left edge of the core behind a VSS shield, OUT at the right edge, 613 um apart. The macro's routing carries an estimated 2 fF from OUT to INP in fbnet.
     - coupling bench (own row out_inp_coupling); teststep bench
     - Run. Magic extracts no capacitance between OUT and INP. The 2 fF estimate moves the test step error by about +0.7 %, to 0.13 to 0.86 %.
   * - 22
     - Supply rejection was shown nowhere: VDD to OUT was -22.6 dB at 5 MHz and -15.3 dB at 1 kHz, where the VMID divider passes the supply.
     - minor
     - A psrr bench referred to INP. Making VMID's divider four times longer raised the 1 kHz figure by only 3.5 dB, so it was left as it is.
     - psrr bench, every corner (own rows at 1 kHz, 100 kHz, 1 MHz and 5 MHz)
     - Run with the extracted core. At least 16.4 dB at 1 kHz and 34.8 dB from 100 kHz to 5 MHz.
   * - 23
     - At the crossings the resistor-set cascode biases left Msink2 45 mV (ss_hot_bcs) and Mcasn2 -33 mV (ff_cold_wcs) of saturation margin, and at ff, 85 C, 3.6 V with wcs passives the operating point needed ngspice's transient fallback.
     - costs margin at the crossings
     - Every IREF mirror's degeneration halved, the sinks and the IREF mirrors 1.5 times wider, VBN2 and VBP2 from narrow diodes with only the sinks' own drop in Rcasn, Mcasp at 240 um (see the design notes).
     - crossings/run.sh, recorded in doc/crossings.md; margin bench, every corner
     - Run with the extracted core. At least 116 mV at every corner and crossing, and every crossing's operating point converges.
   * - 24
     - After a supply dip to 1.0 V, WAKE lasts only about 1.2 us once the supply returns, and INP (62 pF) could not follow VMID back through the 4 um switches and the 5 kOhm divider: 29.6 mV at ss_hot_bcs.
     - costs the dip_offset row at the crossings
     - INP switches and the divider's VMID gate at 16 um, the fast divider at 2.5 kOhm a side.
     - startup bench, every corner (own row dip_offset); crossings
     - Run with the extracted core. At most 3.2 mV at the four corners and 5.0 mV at the crossings.
   * - 25
     - Overload was shown nowhere, though a transmit pulse or a near-field echo drives the input far beyond full scale.
     - costs coverage
     - An overload bench: a 12-cycle burst 10 times full scale, then a full-scale echo 3 us after it.
     - overload bench, every corner (own rows overload_recovery, overload_echo, overload_baseline)
     - Run with the extracted core. OUT stays within 20 mV of VMID 0.93 to 1.01 us after the burst, most of it the transducer's ring-down, the echo reads 15.06 to 15.11 dB, and OUT is within 4.6 mV of VMID before it.
   * - 26
     - The model's distortion terms came from an open-loop run whose inputs carried almost no common-mode swing. In the closed loop both inputs swing with INP, and the input pair's response to that swing raises HD2, so the model read THD 3.75 dB better than the transistors at 5 MHz, 1.8 Vpp and tt, and 7 dB better at 15 MHz at ss_hot.
     - costs the model's accuracy on distortion
     - The open-loop distortion run also drives both inputs with the closed loop's common-mode swing (OUT over the closed-loop gain, in phase with OUT).
     - model bench (hd2_core_dbc against hd2_model_dbc); make longrun-check, recorded in doc/longrun.md
     - Run. The core's open-loop HD2 with the common-mode swing reads -51.9 to -53.7 dBc and the model matches it within 0.2 dB. The spot check at tt, 5 MHz and 1.8 Vpp reads -62.70 dBc on the model against -62.10 dBc on the transistors. At ss_hot and 15 MHz, where OUT slews, the model still reads 6.89 dB below the transistors (-34.71 against -27.82 dBc). doc/longrun.md lists that as a miss of the model, and the datasheet gives the model's THD above 10 MHz as a lower bound.
   * - 27
     - The first model fits failed in four ways: a step through the transducer never slewed, the first stage wound up in overload, the response fit followed a doublet below 1 kHz, and the cubic term counted the tanh's own third harmonic twice (see the design notes).
     - blocks model_agreement and the long runs
     - A step at INP through 10 nF into both rails, an anti-windup clamp of fixed weight, a fit from 1 kHz to 200 MHz, and distortion terms fitted on top of the model's own harmonics.
     - model bench, every corner
     - Run. The fit converges at every corner with an rms error of 0.5 to 1.5 %, and the model's HD2 and HD3 are within 0.2 dB of the core's in the bench's own open-loop run.
   * - 28
     - The TEST_EN edge detectors (a cap_cmim into rhigh, nodes touching only gates) swing to -3.34 and -3.46 V at ff_cold on every edge, and Mnor_pb sees 6.94 V from gate to source, against gate oxide rated for 3.3 V.
     - blocks reliability
     - Each detector node gets an NMOS clamp to VSS, driven from an RC-delayed copy of the opposite level, so that the edge of the wrong sense is caught while the node's own pulse keeps its length (see the design notes). A detector made of logic from a delayed copy kept every node inside the rails but broke the operating point at every corner.
     - soa bench, every corner (own rows soa_terminal, at most 3.8 V, and soa_excursion, at most 0.5 V); fault tests/faults/unclamped_edges.patch
     - Run with the extracted core. At most 3.75 V between two terminals and 0.46 V beyond a rail over the four corners. With the clamps left out (the planted fault) the bench reads 7.05 V at ff_cold and 5.87 to 6.47 V elsewhere. The bench also found WAKE's delay node pushed 1.97 V below VSS by a fast dip, VTC 0.49 V above the falling supply, comp's ZP 0.25 V above VDD in the overload and HOLD kicked 0.50 V below VSS by the tail, each mended and recorded in the design notes.
   * - 29
     - HOLD releases at 2.38 (ff_cold) to 2.73 V (ss_cold), only 0.27 V under the minimum supply, so a droop to 2.6 V at transmit with PWR_OK high switches the tail off with WAKE low and leaves OUT 37 mV off 5 us later.
     - costs reliability
     - The detector's mirror drives a skewed inverter and a NAND with RDY, with hysteresis and a keeper. VMID's divider is 14 MOhm a side, a time constant of 100 us or more, so that VMID does not move under INP in a droop. The datasheet requires PWR_OK low whenever VDD is below 2.7 V.
     - startup bench, every corner (own rows hold_release, 1.8 to 2.5 V, and droop_offset at ss_hot and ss_cold)
     - Run with the extracted core. HOLD releases at 1.88 to 2.40 V on 10 us and 1 ms ramps and is asserted again at 1.72 to 2.20 V. A droop from 3.0 to 2.7 V for 5 us with PWR_OK high leaves OUT 3.1 to 3.6 mV from VMID 5 us later. At the hot crossings the release falls to 1.52 V (doc/crossings.md).
   * - 30
     - With IREF open the start-up device holds the PMOS bias low and the macro draws 9.45 mA at ff_cold, 3.4 times its operating current.
     - costs reliability
     - An IREF detector keeps the start-up device from VBP1, holds VBP1 at VDDB and clamps the output stage's gates to the rails while IREF is missing. RDY stays low, so WAKE stays high.
     - startup bench, every corner (own rows iref_open_current, late_iref_settle and late_iref_offset)
     - Run with the extracted core. With IREF open the macro draws 0.24 to 0.29 of its operating current, nearly all of it the fast divider. When IREF arrives 50 us after PWR_OK every bias current settles within 0.75 us and OUT is within 3.2 mV of VMID 5 us later.
   * - 31
     - A two-cycle burst 30 times full scale drives INP to -1.7 and +5.1 V, the INP precharge switch drags VMID to -1.15 V, and an echo 2 us later reads -14.7 to -34.8 dB.
     - beyond the specification
     - An input limiter within 0.2 V of the rails at 7 mA, VMID held within 20 mV during 10x and 30x bursts, and BLANK to restore INP after a burst.
     - not built: overload bench at 30x, blank bench, soa with the 30x burst
     - Open. The limiter and BLANK come with the probe's modes. The soa bench runs the 10x burst, in which INP stays inside the rails.
   * - 32
     - A copy with Cin at 30 units in place of 37 reads 13.65 dB of gain, which fails gain_5mhz, while the charge test reads 0.39 %, inside its 5 %, because the test step enters at INN and Cin carries no change of charge.
     - costs coverage
     - The README and the datasheet claim for the charge test only Ctest/Cf and the loop. A gain test that drives INP from TEST_IN comes with the probe's modes.
     - signoff sim of ac and teststep at tt on the modified copy; gain test not built
     - Run. 13.65 dB and 0.387 % on the copy. The documents now say that the wafer test does not measure Cin.
   * - 33
     - The tester's sequence ran with the transducer on INP, but wafer test has only the 1 pF pad, which changes the step error, the exit offset and INP's offset at entry.
     - costs coverage
     - The mode bench runs the tester's sequence with INP on the pad. The echo after a test runs apart, with the transducer (testecho bench).
     - mode bench (rows mode_step, mode_entry, mode_exit) and testecho bench (rows mode_echo, mode_headroom), every corner, 12 seeds
     - Run with the extracted core. On the pad the step error is -0.24 to 0.31 %, the entry offset at most 4.7 mV and the exit offset at most 2.5 mV. The echo after the test reads 15.06 to 15.11 dB with at least 0.58 V of headroom.
   * - 34
     - The extraction had no well-to-substrate capacitance, so the input pair's wells on TAIL (4,876 um2, 818 um of perimeter) carried nothing, and 1 pF on TAIL moves THD at ss_hot from -57.9 to -55.5 dBc.
     - costs margin (THD)
     - The project's extraction adds each n-well's junction capacitance to VSS from its drawn area and perimeter with the kit's ddnwpsub figures, at the well's lowest operating reverse bias. Each poly resistor's body, which Magic leaves as a floating net tied to ground, now has its capacitance shared between the resistor's ends.
     - make extract (build/extracted/wells.log and bodies.log); every bench
     - Run. The wells add 860 fF, 420 fF of it on TAIL. Worst THD is -56.9 dBc at ss_hot, against -57.9 before. Noise did not move.
   * - 35
     - Merged as one device with ng fingers the core reads 3.89 nV/rtHz at ss_hot, while Magic's finger-by-finger netlist reads 3.27.
     - costs truth of the headline figure
     - The kit's PSP cards give a device of ng fingers the bulk, well and gate resistances of one finger, so the ng form is the pessimistic one. The sign-off keeps it, because it is the schematic's form, gives each device one mismatch draw for its whole area and simulates about five times faster. The README and the datasheet give the finger form's figure beside it.
     - noise bench on both forms (-D form=fingers)
     - Run. 3.89 nV/rtHz at ss_hot on the signed-off form against 3.27 on the finger form.
   * - 36
     - With HOLD defeated the 10 us ramp reads 359 mV of ripple, but the 1 ms ramp ran at a 250 ns step that cannot show 13 MHz, and aborted.
     - costs coverage (ramp_ripple)
     - Every ramp of the startup bench runs at a largest step of 20 ns, and a planted patch that never asserts HOLD keeps the case as a fault of ramp_ripple.
     - startup bench (row ramp_ripple at 10 us and 1 ms); fault tests/faults/hold_defeated.patch
     - Run with the extracted core. The ripple reads 0 mV at both ramps at every corner. With HOLD defeated it reads 357 mV at 10 us and 328 mV at 1 ms at tt.
   * - 37
     - The normal-mode feedthrough of a TEST_IN step was 19 nV at OUT, 50 times under ngspice's voltage tolerance, and three documents quoted three values.
     - minor
     - The teststep bench measures TEST_IN to OUT with TEST_EN low by AC analysis, in dB against the test-mode step.
     - teststep bench, every corner (feedthrough_db)
     - Run with the extracted core. At most -98.8 dB from 20 kHz to 15 MHz.
   * - 38
     - The halved-tail fault fails noise_5mhz at ss_hot (5.51 nV/rtHz), which nothing named, while case 6 said that it fails no row.
     - minor
     - A second fault entry names noise_5mhz, and case 6 is corrected.
     - faults check (halved_tail_noise and halved_tail_model)
     - Run. The faults check passed both entries, noise_5mhz and model_noise_floor, until the operating-point check grew (case 47); both are now listed in signoff/pending, and halved_tail_iq catches the patch. On a patched copy the noise bench read 5.51 nV/rtHz at ss_hot before that (signoff sim).
   * - 39
     - A clean clone's .ci/run took 49 min wall and 224 CPU-min on 8 cores, five times the step before. mode and testecho took about 1,950 s of analysis each, startup 1,291 s with its 1 ms ramp at a 20 ns step, model 905 s, and the HOLD-defeated fault reran the 1 ms ramps at 174 to 224 s each.
     - blocks the next steps
     - One transient runs in parts: the truncation error alone sets the step where nothing is read (before PWR_OK in mode, powerup and power, below VDD = 1.0 V on the startup bench's ramps, between the read windows of teststep, soa, overload and the model bench, the settling periods of thd, openloop and margin), then the fine step; mode runs at 4 ns after PWR_OK. A resumed run that ngspice stops with "timestep too small" is run again at one step in the command benches; testecho and the ramp bench, decks whose splits failed in some runs, keep one step. lna_core's startup bench runs its ramp alone. The two configurations run side by side, and .ci/run prints each bench's seconds against .ci/budgets with the wall and CPU time.
     - .ci/run on a clean clone
     - Run on a clean clone of 815d47b: 45 min 45 s wall and 152 CPU-min on 8 cores, against 69 min 35 s and 233 CPU-min for b68c951 and 53 min and 191 CPU-min for the landing run of e5e162c; analysis seconds 8,011 against 10,162. The aims (20 min, 100 CPU-min) and the 30 min bar are missed: signoff runs the faults after the rows and each fault's reruns one after another, and the HOLD-defeated fault's four 1 ms ramps ring for about 0.1 ms at 1 to 5 ns steps, 310 to 450 s each, so that fault alone takes about 29 min after 16 min of rows. Listed in the README with each bench's seconds.
   * - 40
     - At the crossing ff_hot_wcs no bench found its operating point, nor fs_hot's margin deck and sample 10 of teststep at sf_cold. gmin stepping folds at VMID's 7 MOhm half, and source stepping meets HOLD's hysteresis.
     - blocks sign-off at a legal operating point
     - Every bench starts from one shared seed (scripts/opstart.tcl): the deck's circuit is solved with INP held at half the supply, and every node of that solution becomes a nodeset of the deck, whose op then converges by Newton. A supply sweep was tried first and rejected, because its path across HOLD's and WAKE's hysteresis depends on its step.
     - every bench; crossings run
     - Run with the extracted core. ac, noise, loop, margin, startup and soa converge at ff_hot_wcs and fs_hot, and all 12 teststep samples at sf_cold. At tt every figure equals the unseeded run's within the last digit, and the ops of the later analyses need no gmin stepping, so noise fell from 14.1 to 4.7 s and teststep's 12 samples from 181 to 70 s at tt.
   * - 41
     - At the hot crossings the soa bench read 0.50 to 0.544 V beyond a rail: wake's PSTACK and STACK floated one threshold from a rail once PWR_OK fell in a dip.
     - costs reliability at the crossings
     - Keepers hold STACK (PMOS to VDD, gated by PWR_OK), PSTACK and NSTACK (gated by DELAY), and the NOR's WAKE device sits next to PRE_N so NORA and NORB are held while WAKE is high.
     - soa bench, every corner and crossing
     - Run with the extracted core. Excursion at most 0.380 V at the corners and 0.100 to 0.391 V at the crossings that converge (tail of the core at the cold ones), against 0.544 V before. Terminal at most 3.713 V.
   * - 42
     - A 1 ms ramp at ff_hot_low released HOLD at 1.518 V, and OUT fell to VSS and came back with dips of 56 and 12 mV, which ramp_ripple read as 57.6 mV.
     - costs coverage
     - Tian's loop was run first at the release supply: it has no crossover at 1.518 V, -50.9 deg at 1.6 V with OUT at VDD, 28.7 deg at 1.8 V and 51 deg only at 2.0 V (ff_hot_low); 1.7 and 28.4 deg at 1.88 and 2.0 V (ss_hot_bcs). The dips are the ring of a loop with under 30 deg, so ramp_ripple's measure stays. The detector's mirror and hysteresis device were resized.
     - loop bench at the release supply; startup bench
     - Run. At ff_hot_low the 1 ms ramp now releases at 1.586 V with 27.9 mV of ripple, still a miss at that crossing, listed in the crossings document.
   * - 43
     - The README's results table gave an old commit, and lna_core's size there was not the drawn one.
     - minor
     - Every figure re-run on this tree, naming its run.
     - README read against the sign-off run
     - Run. The README's table gives the clean-clone sign-off run of b68c951, and lna_core's drawn size (630.4 x 134.6 um, 84,846 um2).
   * - 44
     - TEST_EN pulses of 100 and 500 ns defeated the edge-detector clamp, whose gate switched about 1 us after the edge: ER fell to -0.94 V at ff_cold and Mnor_pb saw about 4.5 V.
     - costs reliability
     - Crise and Cfall are driven from late copies of TEST_EN, and two level clamps hold ER while TEST_EN is low and EF while it is high, so a pulse of any width is clamped. The soa bench's tester's sequence adds low and high glitches of 0.1 and 0.5 us.
     - soa bench, every corner; fault unclamped_edges
     - Run with the extracted core. ER and EF stay within 0.1 V of VSS at ff_cold; terminal at most 3.702 V at the corners. The regenerated fault, which removes all four clamps, reads 7.143 V at ff_cold.
   * - 45
     - Starting mode, testecho and the other sequences from the settled operating point would empty their rows, which exist for what the power-up leaves behind.
     - blocks the budget's honesty
     - mode, testecho, powerup, ramp, startup and soa keep their supply ramp and TEST_EN's edge 1 to 2 us after WAKE falls; only the step before PWR_OK, where nothing is read, is coarse, and testecho runs at one step from end to end.
     - mode and testecho, 12 samples at four corners
     - Run. On the mode run at tt the split gives step error 0.00696 %, entry 1.031 mV and exit 0.172 mV, equal to the 2 ns run to the fourth digit, with 13,220 iterations against 24,204. At 4 ns after PWR_OK the 48 mode runs moved by at most 0.002 % in step error and 0.018 mV in the offsets against the 2 ns run (signoff sim, extracted core). testecho's split at PWR_OK stopped with "timestep too small" in sample 11 at ff_cold in both sign-off runs of b68c951 and e5e162c, and pauses at 9.9 and 9.99 us failed in 19 and 4 of its 48 runs, so it runs at 2 ns throughout; its 48 runs then all passed (15.06 to 15.11 dB).
   * - 46
     - Aiming the HOLD-defeated fault at the 10 us ramp alone would leave ramp_ripple at 1 ms without a fault while its step changes.
     - costs coverage
     - The fault stays on both ramps. A coarse step below VDD = 1.0 V was tried as two decks joined by their node voltages (dropped: the fault's ringing run found no point at the join) and as one transient paused and resumed with a finer step, which is kept with a fallback: where ngspice stops the resumed run with "timestep too small", the bench runs the ramp again at 20 ns from end to end.
     - fault hold_defeated at 10 us and 1 ms, every corner
     - Run. With the resumed run at tt the fault read 328.9 mV at 1 ms (ring from VDD = 0.9 to 1.65 V) and the working design 0 mV with release 2.091 V. In the clean-clone run of 815d47b the faults check failed ramp_ripple in all eight runs, 297.8 to 431.8 mV (1 ms runs of 400 to 450 s at tt, ss_hot and ss_cold; at ff_cold the resumed run failed and the fallback took 310 s).
   * - 47
     - A seeded operating point lands on the solver's branch, and with WAKE high INP, OUT, INN and T all sit at VMID, so INP and OUT within 20 mV of VMID pass a dead amplifier.
     - blocks truth of every figure
     - The check also requires WAKE and HOLD low, RDY and REFOK high, and the tail within 10 % of its ratio to IREF and the output stage within -15 % to +20 % of its own, both taken from the core's sizes; the output band is wider because the class-AB stage reads 31.5 to 41.2 IREF over the mismatch samples. Own rows seed_voltage and seed_current hold the seeded point to the end of the 10 us ramp (5 mV, 1 %). The margin bench leaves the output stage's current to its own row output_iq.
     - every bench's operating-point check; startup bench; tcltest dead-amplifier case
     - Run. Seed against ramp end 1.22 to 4.73 mV and at most 0.016 % at the corners and crossings, except sf_hot at 5.30 mV (listed miss). Under the halved-tail patch the check stops the noise and model benches, so those two faults are listed in signoff/pending and the new fault halved_tail_iq catches the patch on output_iq (14.9 against 31.5 at ss_hot).
   * - 48
     - The recovery at ff_hot_low decays by about 4.7 a cycle, inside the supply range where the HOLD-defeated loop rings, so a measure written to pass it would pass a ring that dies in two or three cycles.
     - costs coverage
     - The loop's margin at the release supply was run first (case 42) and is not sound, so the ripple measure was not changed and no turn-point case was added.
     - loop bench at the release supply
     - Run. See case 42.
   * - 49
     - HOLD asserted at 1.72 V at ss_hot on a falling supply, at the top of the HOLD-defeated ring, and the release spread over 0.9 V across the ranges, while no row read ripple on a falling supply.
     - costs reliability
     - A slow fall to 1.0 V with PWR_OK low below 2.7 V is held by the own row fall_ripple (20 mV), and the startup bench prints the assert level. The ring tops were measured once with the fault's patch. Three detector attempts are recorded (two diodes in moderate inversion, the same with a weaker hysteresis, four fingers wide); the kept one resizes Mdet_sw to 9.5 um and Mdet_hys to 60 um long. A level from the supply alone without thresholds needs a PTAT or bandgap reference that the bias strip does not hold.
     - startup bench, every corner and crossing
     - Run with the extracted core. fall_ripple 0 mV at the four corners (272 mV at ss_hot before). Assert 1.977, 1.817, 2.283 and 1.930 V at tt, ss_hot, ss_cold and ff_cold against ring tops of 1.733, 1.774, 1.875 and 1.636 V: the 0.1 V margin is missed at ss_hot (0.043 V). At sf_hot HOLD asserts at 1.614 V under the 1.640 V ring top and fall_ripple reads 198.8 mV, and hold_release misses at ff_hot_low and ff_hot_wcs; these stay listed in the crossings document.
