Design review
=============

The plan was reviewed before any circuit was drawn. Each row below is a failing case found in
that review, the fix taken and the test or run that covers it. Rows S1 onward come from a second
reading of the plan, rows C1 to C5 from a review of the first circuit, rows W1 to W5 from a
review of the work orders for the corners, the layout, the model and the sequencer, rows V1
to V10 from a review of the built specification, and rows P1 to P5 from a review of the plan for
power-down, OSR 512, the second channel and the rest of the layout. Where the
covering part is not built yet, the row says so, and the part stands in ``signoff/pending``.
The model rows run on the model of ``ellipse_tally.model`` with its parameters from the transistor
benches of the same corner and sample (``ellipse_tally.parameters``).

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 32 35

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim scaled the DAC charge by (1 + t) with t rising with the code, so code 0 raised the
       gain and code 31 lowered it, and both trim span rows failed.
     - serious
     - t = (16 - code) s. The Int1 cell holds 16 fixed units in phase with the DAC and the code's
       binary units in anti-phase, behind a bridge capacitor (et_int1_sc).
     - ``tests/test_modulator.py`` checks that a trim t scales the loop reference by (1 + t);
       ``tests/test_caps.py`` checks t = (16 - code) s from the netlist; ``tests/test_model.py``
       checks the gain of codes 0 and 31. The trim rows trim_low, trim_high and trim_step_* at
       4 corners and 30 samples.
   * - R2
     - A parasitic on the bridge node lowers the effective unit, and with s below 0.0488% the end
       codes miss the span.
     - serious
     - s = 0.052% by design: 9.2 fF units behind a 25.9 fF bridge give 0.0521% from the schematic
       (``make coefficients``). The bridge is to be sized again from the extracted bridge node.
     - The trim rows on the extracted et_int1_sc (trim bench, 4 corners and 30 samples).
   * - R3
     - A two-point chopped trim fit at OSR 64 errs by up to 0.18%, and the ideal converter's gain
       itself moves with the OSR.
     - serious
     - The trim works at OSR 256 on the analog gain, that is the result with Int2's residue
       v2[N] / (c1 c2 N (N - 1) / 2) added back (``ellipse_tally.modulator.analog_gain_residue``).
     - ``tests/test_modulator.py`` and ``tests/test_model.py`` check that the residue restores the
       input exactly; ``tests/test_trim.py`` holds the fit within 0.003% on model parts and checks
       the end codes, a gain out of span and bad code files; the trim bench's gain_trimmed and
       gain_pretrim at 4 corners and 30 samples.
   * - R4
     - Counting the decision held over from reset, or releasing RST in phase 2, moves +0.7 FS by
       2.1% FS at OSR 64.
     - serious
     - RST falls on the CLK rise that starts phase 1 of the first counted cycle, decision n is read
       on the CLK rise of cycle n + 1, and CHOP changes only while RST is high. In the conversion
       et_seq drives RST and CHOP through d_cosim with that timing, and the testbench drives only
       CLK, power-on and START (``ellipse_tally.conv.Timing``, checked by ``tests/test_conv.py``).
     - conv_tt, conv_p07 and conv_seq: conv reads the decisions from the RST waveform alone and
       holds S's difference from the Python decimation to 0; ``tests/test_conv.py``; the seq_bench
       case from a recorded D trace and the planted fault that counts the held-over decision
       (seq_bench).
   * - R5
     - With its phases frozen for .op, the SC CMFB control node of Int1 sees only capacitors, so
       the AC figures would be taken at an arbitrary bias.
     - serious
     - int1_ac runs a clocked transient of the integrator first and holds the settled control-node
       voltage for the AC analyses. The transient starts from an operating point in which the node
       is driven by the loop's continuous-time equivalent and settles for 20 cycles, which at
       0.71 a cycle leaves well under 0.1% of the start's error. A common-mode step in the same
       transient judges the sampled refresh.
     - int1_ac (int1_cm2_pm, and cm_step_ratio in its log).
   * - R6
     - Start-up time measured from a ramp's crossing of 1.6 V was really a line-regulation test.
     - serious
     - Start-up is timed from the supply reaching its final value, and the mirrors are cascoded.
     - bias_startup at every corner on 1 us and 1 ms ramps; the same bench prints line_pct and
       startup_off_pct.
   * - R7
     - A transmission gate passing 0.9 V at 1.62 V and ss_cold is near 0.2 MOhm.
     - serious
     - Both integrators take a low input common mode (VCMI = 0.5 V) on LVT PMOS pairs, so every
       top-plate and summing-node switch is a single NMOS. Signal switches are LVT transmission
       gates sized at ss_cold.
     - sw_ron (project row, at most 10 kOhm from 0.45 to 1.35 V, every corner); conv_p07 at
       ss_cold.
   * - R8
     - At the range's edge Int2's output left too little headroom for its PMOS stack.
     - minor
     - c2 = 0.15 and a2 = 2.667 halve the v2 swing; the usable input range is +-0.9 FS.
     - ``make coefficients``: largest v2 of 0.336 V over +-0.9 FS with the schematic's
       capacitors; conv; the inl sweep to +-0.9 FS at 4 corners.
   * - R9
     - Quantisation alone took most of the 2 LSB INL budget at 14 bits.
     - minor
     - Budgeted at 1.05 LSB. Read at every step edge of the ideal loop's chopped result at OSR 256
       over +-0.9 FS, quantisation is 1.31 LSB14 against the end-point line, 1.38 against the
       least-squares line and 1.14 against the true line (inl, quantisation_lsb14 at tt). The
       earlier 0.72 (true line) and 1.18 (end-point line) were both read on a grid of 1801 inputs.
       The budget is exceeded and inl14 still holds at 1.32 LSB at tt. The fixed offset after the
       chopper was evaluated as the second attempt at the 15-bit stretch row (design notes).
     - inl14 and inl15_stretch at 4 corners (inl); ``tests/test_model.py`` and
       ``tests/test_linearity.py``.
   * - R10
     - A chopped offset read from OSR-64 codes is either 0 or at least 446 uV.
     - minor
     - Offset figures come from the model's unquantised transfer.
     - offset_chopped and offset_unchopped, 30 samples at ss_hot (offset); the planted chopper
       slip caught by offset_chopped.
   * - R11
     - OSR_SEL changing mid-conversion wraps the counter, and a second START is undefined.
     - minor
     - et_seq latches OSR_SEL at START and ignores START while busy.
     - seq_bench cases: an OSR change during a conversion and START while busy.
   * - R12
     - Reference current falls with input, a cubic gain term through the bench's reference
       impedance.
     - minor
     - Benches feed REFP and REFN through 50 Ohm.
     - conv, reset_cm; the model carries the term (``ellipse_tally.model.reference_drop``, with a
       known answer in ``tests/test_model.py``) into inl14.
   * - R13
     - Six conversions of 10 to 20 minutes each leave no margin in CI.
     - minor
     - One conversion at tt is timed and recorded in the design notes, section "Run time": 7 min
       45 s as one transient, so the two halves first ran as two transients side by side. With
       et_seq in the loop the chopped pair is one transient again (12 min 39 s at tt), as the
       design notes' entry "A chopped pair with the sequencer in one transient" records; the
       model's fault is aimed at the offset row (30 runs), since no slip moves noise or INL past
       its limit.
     - The recorded run times, and the CI run's length in the closing record of each landing.
   * - S1
     - Reset shorted each Ci while the CMFB held the outputs at 0.9 V, so the summing nodes
       started near 0.9 V and the first integrations settled through weak NMOS switches, leaving
       part of the heaviest-weighted charge behind.
     - serious
     - In reset the summing nodes are held at VCMI by NMOS switches, the two outputs are shorted
       to each other and Int1's first-stage outputs are shorted, so each CMFB keeps its outputs at
       VCMO. Both integrators leave reset at their working common mode. No VCMO port is needed on
       the switched-capacitor cells. The first reset after power-up lasts twelve cycles, because
       Int1's SC CMFB corrects 29% of a common-mode error a cycle.
     - reset_cm (project row: summing-node common mode within 50 mV of VCMI at the end of the
       first three integrations of both integrators, every corner).
   * - C1
     - The conversion rows sat at 0.0992% FS with no margin. The transistors gave 1414 and -1010
       where the ideal modulator gives 1412 and -1008, a gain 0.04% to 0.13% high, and et_vcm's
       divider drew 4.58 uA through the testbench's 50 Ohm reference resistors (+0.051%).
     - serious
     - The divider is 18 units of 140 kOhm (0.38 uA at tt). A charge-transfer bench of Int1
       (transfer: et_bias, et_vcm, et_chop, et_clkgen and et_int1 with forced decisions at +0.7,
       0 and -0.7 FS) fits the input's and the DAC's charge separately and reads the gain before
       trim against REFP - REFN at the sources, with a fit residual of 2.6 to 6.8 uV on 0.45 V
       steps (clean-clone CI run of commit 18a7fbd).
       The same bench gives the offset, the op-amp's offset and the charge injection.
     - int1_gain_error (project row, at most 0.03%, every corner) and int1_gain_error_samples
       (30 samples at ss_hot); conv_tt and conv_p07.
   * - C2
     - ``make`` ended in ``Error 1`` on a clean clone, because ``signoff sim`` exits 1 while
       model_match has no value.
     - serious
     - The Makefile's conv target passes when every other row of the conv bench was measured and
       met, says that model_match waits for the model, and fails on any row that was not measured
       or missed.
     - ``make`` in the clean-clone CI run.
   * - C3
     - Start-up was shown only on supply ramps, where the reference follows the supply. The
       zero-current state was never forced.
     - serious
     - bias_start also holds the core's gate lines at their dead levels with the supply at its
       final value and releases them (dead_start_us). ota_start does the same for every bias
       line of both op-amps, with et_bias running.
     - bias_dead_start and ota_start (project rows, at most 20 us, every corner).
   * - C4
     - LATCH lasts about 4 ns, and an undecided comparator keeps its old D. Earlier flips of the
       latched StrongARM had been blamed on the simulator.
     - minor
     - The comparator bench found a memory of the last decision above 0.1 mV, from the latch's
       state-dependent load on the StrongARM's outputs. Two inverters now buffer each output.
     - comp_errors (at most 0) and comp_margin (at least 0 ns) at every corner, on the
       comparator inside the whole macro's clock and phase loads, at reltol 1e-6.
   * - C5
     - The constant-gm bias runs 21% low at ss_cold and 34% high at ff_hot, so Int1 draws 312 uA
       at ff_hot (budget 250 uA) and its gain falls to 85.8 dB (target 86 dB).
     - minor
     - Not changed. The constant-gm reference keeps the input pairs' gm, and so the bandwidth and
       settling, steady over the corners. The budget and the gain target are design targets, and
       the specification's rows (500 uA at tt, 80 dB at every corner) hold. The reason is kept in
       the design notes.
     - int1_ac (int1_gain) and supply_current.
   * - W1
     - A clocked trim run of about 42 cycles took about 46 s, so 120 of them and the rest exceeded
       CI's time.
     - serious
     - The trim weights come from a static measurement (an .ac with the phase-2 switches held on),
       clocked transients start from an operating point that holds the SC CMFB node, and the runs
       and core-minutes of a CI run are tabled in the design notes.
     - The run-time table in the design notes; the trim rows.
   * - W2
     - conv read capacitor values by instance name from the simulated netlist, which is extracted
       and renumbered once et_int1_sc is drawn.
     - serious
     - Capacitor values always come from the schematic netlists in build/netlist
       (``ellipse_tally.caps.schematic_design``); units of a split capacitor are summed.
     - ``tests/test_caps.py`` (a renumbered netlist is refused, units add up, the schematic folder
       is read); conv on the extracted core.
   * - W3
     - With et_seq only driving RST and CHOP, a sequencer that counts the held-over D would pass
       both its own bench and conv.
     - serious
     - conv reads S through d_cosim and holds its difference from the Python decimation of the
       same D trace to 0; seq_bench has a case from a D trace recorded in a transistor run.
     - conv_seq at every corner; seq_bench with tests/cases/conv_tt_p07_osr64.txt; the planted
       fault tests/faults/seq_heldover_counted.patch.
   * - W4
     - A crossing case kept as a corner of the main configuration would make every locked row run
       there.
     - minor
     - The crossings run from crossings/crossings.toml by ``make crossings``, outside CI; a kept
       case goes into a small configuration of its own in signoff/.
     - The record "Crossings of the operating ranges" (every crossing, failures too).
   * - W5
     - Removing et_int1.spice's wire loads would drop the SUMP/SUMN and OUTP/OUTN wires between
       and beyond the two drawn cells.
     - minor
     - Those loads stay in et_int1.spice, estimated again from the drawn cells' port positions.
     - int1 rows and conv on the extracted core.
   * - V1
     - The trim procedure chose its code with the schematic's step (0.0543%) while the drawn
       array's unit is 0.0507% to 0.0534%, so a die far from code 16 would be left at up to
       0.07%, and no row saw it because every sample kept code 16.
     - serious
     - The procedure fits the gain at code 16 and again at code 0 with the same inputs, takes the
       die's own step from the two fits and picks the code with it; a file of conversions at one
       code, or fits that give no rising step, are refused. The trim bench trims each die again
       behind reference errors of -0.75, -0.4, +0.4 and +0.75% and judges it at the corner.
     - trim_span (project row, at most 0.05% FS, 4 corners and 30 samples); ``tests/test_trim.py``
       (parts with a step 7% low and 2% high at gains across the span and both ends get their best
       code, the schematic step misses, out of span is reported, one-code files refused).
   * - V2
     - The static trim bench (+0.0176% at tt) and the charge transfer (+0.0064%) disagreed on the
       gain before trim, and the model added a switching-current drop that the undecoupled
       references do not have.
     - serious
     - The static bench's AC drive on the input nets reached the summing and bridge nodes through
       the extracted cell's coupling, which a static input never does. A second run with the
       bottom plates on the references measures that coupling (0.0094% at tt), and it is taken
       out; the two benches then agree within the charge transfer's resolution (0.0081% against
       0.0064%, and 0.0059% at reltol 1e-5). The switching-current drop is dropped from the
       model, and gain_pretrim prints its parts.
     - int1_gain_error, trim (gain_static_pct, array_pct, ref_drop_pct, input_coupling_pct),
       gain_pretrim; the runs named in the design notes' entry "Gain before trim, static against
       charge transfer".
   * - V3
     - model_match passed with the ideal modulator, one chopped half-step away at every corner, so
       it could not check the model at the level of the gain and offset.
     - serious
     - conv reads Int2's output at the end of each half, scales the residue by the c1 that the
       charge-transfer bench measures in the same run, and holds the unquantised chopped result
       against the model's; the ideal's distance is printed beside it. The model gained the DAC
       charge that the bottom-plate coupling moves one cycle late (0.0027% of gain at OSR 64).
     - model_match_uv (project row, at most 15 uV, every corner): 14.4 uV at ff_hot and 2.2 uV at
       tt, with the ideal 48.4 and 34.7 uV away (clean-clone CI run of commit 0cc62c6). Since
       power-down it misses at ss_cold, 18.2 uV (CI run of commit 869e0f7), and stands in
       ``signoff/pending``; ``tests/test_conv.py``, ``tests/test_model.py``.
   * - V4
     - INL was read on a grid of 1801 inputs against the end-point line, which under-reads the
       staircase of the chopped result (1.18 against 1.31 LSB14 for the ideal loop), and the
       15-bit stretch row had no recorded attempt.
     - serious
     - The model cuts the input span at every change of a decision, and inl reads the deviation
       at every step edge, with the least-squares line, the analog result and the quantisation
       part printed beside it; the bench checks its worst and drawn steps against direct runs of
       the model. Three attempts at the stretch row are recorded: the loop gains, the fixed
       offset after the chopper and a three-level quantiser.
     - inl14 and inl15_stretch at 4 corners (inl); ``make stretch``; ``tests/test_model.py``,
       ``tests/test_linearity.py``; the design notes' entries on fifteen bits.
   * - V5
     - int1_ac's AC rows ran on a static copy with ideal MIM loads, about 40% less load than the
       extracted cell and its wires give.
     - serious
     - int1_ac keeps one copy of Int1, which runs the clocked transient and is then held in phase
       2 for AC and noise, with the extracted et_int1_sc, the wire loads (et_int1_wires, estimated
       again from the drawn pins at 0.28 fF/um) and Int2's sampling capacitors on its outputs and a
       replica op-amp on its summing nodes.
     - int1_gain, int1_ugb, int1_pm, int1_cm1_pm and int1_cm2_pm at 4 corners.
   * - V6
     - Every port of et_int1_sc entered at its left edge, so the P-side risers crossed the clock
       tracks (SUMP 0.86 fF to the clocks against 0.10 fF), and et_int1_ota's reset switch sat
       on one side (g2p 2.02 fF to P2B against 0.12 fF).
     - minor
     - The clocks and trim bits enter et_int1_sc at its bottom edge in two groups placed alike
       about the centre, and the reset switch sits between the op-amp's trunks. P and N now see
       0.13 and 0.14 fF (summing nodes), 0.41 and 0.41 fF (outputs) and 0.84 and 0.83 fF (g2p,
       g2n), and the unchopped offset at tt falls from -121 to +9 uV.
     - The two cells' analog configurations; ``make coupling``; transfer at tt.
   * - V7
     - tests/cases/record_conv_trace.py could not run against the conv bench as built.
     - moderate
     - It is rebuilt on conv.halves and the one waveform file, and refuses a short, garbled or
       missing file and another point than tt and +0.7 FS.
     - ``tests/test_record_conv_trace.py``; the recorded trace equals the committed one for conv
       runs at tt of two commits.
   * - V8
     - The flow fed its STA commands on standard input and read no error line, so a lost output
       delay would pass with 473 ns of slack; the slow corner was not the slowest library; POR_N
       was tested only in the first half and no input was ever unknown.
     - minor
     - STA runs from a Tcl file, any error line fails, every output must have a finite slack and
       the worst setup path must end at an output; ss_n40C_1v60 is the slow corner. seq_bench has
       POR_N in the second half and on the last decision, and START and OSR_SEL unknown, held to a
       stated behaviour; an unknown OSR_SEL at START no longer stalls the first half.
     - seq_flow (the five flow rows), seq_bench (35 cases), ``tests/test_flow_checks.py``.
   * - V9
     - The noise estimate took the nominal MIM value at every corner, the summing-node parasitic
       entered the model unscaled, the unchopped offset left out Int2's offset, and rows R4 and R9
       were wrong in their text.
     - minor
     - The noise bench reads the corner's MIM capacitance from two simulated squares; the model's
       step takes 1 + c (1 + p) and 1 + c p; Int2's offset is a named error from two operating
       points of its op-amp; R4 and R9 are corrected.
     - noise at 4 corners (10.2 uVrms at ff_hot in the CI run of commit 0cc62c6, against 9.8 with
       the nominal capacitors); offset (offset_unchopped);
       ``tests/test_model.py``, ``tests/test_blocks.py``.
   * - V10
     - CI took 31 min 21 s and 206 core-minutes on 8 cores, beyond what a 2-core machine can land
       in 120 minutes, and the conversion took 12 min 39 s at tt.
     - serious
     - conv sets xtrtol = 7, since ngspice lowers trtol to 1 in any deck with an XSPICE device
       (about half the time points, the same codes and S). The offset bench runs the chopper
       bench alone, the gain over samples comes from the trim bench, and the planted chopper slip
       is judged on the nominal die at 4 corners (4 runs against 30). No row, corner or sample was
       dropped.
     - ``/usr/bin/time .ci/run`` on a clean clone; the design notes' run table.
   * - P1
     - After a short sleep the bias never restarts: with the core's lines clamped, the start-up
       sense node keeps its charge on 53 fF, so at PD low the core is released in its
       zero-current state with the leg idle, and IB1 = IB2 = 0 with no flag. An operating-point
       start hides it.
     - serious
     - In PD the sense node is pulled low (MN17), so the leg re-arms, and the leg's pull-down is
       cut by MN18, gated by PD's complement, so that the clamp on pg and the leg never fight.
     - wake_us at every corner, after a 2-cycle and a 52-cycle sleep from a running state (wake
       bench); the planted fault that leaves MN17 out reads the window's 27 us and misses it.
   * - P2
     - In PD, Int1's second stage keeps about 2 x 40 uA on the charge of its Miller and
       common-mode sense capacitors once the bias lines are off, and an operating point hides it.
     - serious
     - PD clamps g2p and g2n to VSS and ctl to VDDA in the drawn et_int1_ota, pulls IB1, IB2 and
       Int2's VBN to their rails, and the current asleep is read in a transient.
     - pd_current at every corner, read 51 us after PD rose in the wake bench's transient.
   * - P3
     - A START from sleep went straight to the 3-cycle reset, while the bias, the op-amps' lines
       and the switched-capacitor common-mode loop need about 20 us.
     - serious
     - et_seq owns PD. A START from sleep runs a WAKE of 32 cycles with PD low and RST and BUSY
       high before the 3-cycle reset, and the power-up reset is part of it. The macro sleeps after
       power-on and from the CLK rise that raises DONE, AWAKE keeps it powered, and a START while
       awake skips the WAKE.
     - seq_bench, whose monitor holds every PD fall to exactly 32 cycles with RST and BUSY high;
       conv, which starts from sleep at every corner (conv_seq, conv_p07, model_match_uv); wake_us,
       whose 25 us limit keeps 20% of the WAKE count in hand.
   * - P4
     - The macro's LVS cannot match while et_adc, et_int1 and et_int2 carry estimated wire
       capacitors that the layout does not have.
     - serious
     - The estimated loads move to subcircuits of their own beside et_adc. Not built yet: it comes
       with the rest of the layout and stands in ``signoff/pending``.
     - Not covered yet.
   * - P5
     - The CI budget was already used up, and the plan adds a conversion from sleep, a wake bench
       at every corner with a planted fault, and model rows at OSR 512.
     - serious
     - Each bench has an allocation of core-minutes in the design notes. The wake bench runs at
       reltol 1e-3, which reads its 1% bands, and ends after the short sleep when the bias has not
       restarted, so the planted fault costs half a run. The trim deck runs on KLU, the comparator
       bench at reltol 1e-5, the conversion runs the model's benches only at +0.7 FS, where the
       model rows are judged, int1_gain_error takes the charge transfer that the inl bench runs
       anyway, and the model's staircase search runs in C. After two CI runs at 169 and 171
       core-minutes, the conversion runs at trtol 10, reset_cm, comp and wake at trtol 20,
       int1_ac on KLU, the chopper comparison at a 10 ns step limit and the trim condition in the
       corner's own ngspice run, each with its figures compared before and after (design notes,
       CI over 150 core-minutes after power-down).
     - ``/usr/bin/time .ci/run`` on a clean clone; the design notes' run table.
