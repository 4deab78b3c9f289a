Design notes
============

Each entry is a failure met while the first cut was designed: what was seen, its cause and the
fix. Figures name the bench and corner that showed them.

Clock generator
---------------

Overlapping phases
   The first delay elements had three inversions, so P1D was the complement of P1 and the
   non-overlap loop fed back the wrong polarity: P1D stood high through phase 2 in a whole-circuit
   transient. Each delay element now has exactly two inversions (inverter, poly resistor with a MIM
   capacitor, inverter). At tt the phases now run P1 fall, P1D fall 4.4 ns later, P2 rise after a
   further 8.7 ns gap.

Comparator
----------

Decision lost at the start of phase 1
   In the whole-circuit transient at tt with -0.7 FS, two decisions read on the CLK rise
   disagreed with the decision that had driven the DAC, which put the swapped half of the chopped
   result 57 mV off. As LATCH falls, the high output of the PMOS StrongARM is pulled down, the
   cross-coupled PMOS on the other side turns on and charges the low output from the tail node,
   and the NOR latch took that glitch as a set. The latch is now a NAND latch whose set and reset
   inputs are gated by LATCH, and the comparator's own reset follows LATCH through three
   inversions, so the glitch arrives after the latch inputs have closed.

Latched comparator flipped before the next phase 1
   With LATCH high from the fall of P1 to the rise of the next P1, the latched StrongARM sat for
   500 ns with its inputs on the adder's reset level, and in the whole-circuit transient at tt its
   outputs changed sides in the gap before phase 1 in a third of the cycles, so D no longer matched
   the DAC. Narrowing LATCH to the window from the fall of P1 to the rise of P2 left two such flips
   in 64 cycles. These flips were first put down to the simulator. That was not shown, and a
   PMOS-input StrongARM whose inputs rise toward VDDA starves one side of its cross-coupled pair,
   which is a physical cause. The decision must not depend on the latch holding for long: LATCH
   is now high only from the fall of P1 to the fall of P1D (a three-input NOR of P1, CLK and P1DB
   in the clock generator), and the set-reset latch holds D through phase 2 and the next phase 1,
   so the DAC and the decimation always see the same D. A comparator that has not decided within
   the window would leave the previous D, so the comparator bench (comp) checks that it decides
   inside the window (next note).

Memory of the last decision (comparator)
   The comparator bench drives the comparator with 0.1 mV of either sign, each sign after each
   sign, with the whole macro loading the clock generator and the phase lines. At tt every
   decision came out opposite to the one before, whatever the sign of the input, and at 1 mV every
   decision was right. The gated set-reset latch loaded OUTA and OUTB through NAND inputs whose
   capacitance follows the held D, so the StrongARM's outputs saw a load that depended on its last
   decision. Two inverters now buffer each output ahead of the latch. With them the comparator
   decides every 0.1 mV case at all four corners, at least 2.39 ns before LATCH falls (ff_hot,
   window 3.0 ns), ``signoff sim signoff/ellipse_tally.toml comp`` on 2026-12-23.

Integrators
-----------

Slow settling of Int1's SC common-mode loop after power-up
   The sampled CMFB corrects about 29% of a common-mode error each cycle (cm_step_ratio 0.71 in
   int1_ac at tt). With only three reset cycles after power-up, reset_cm at tt found Int1's output
   common mode 0.40 V below VCMO at release and the summing nodes 0.11 V above VCMI. The benches
   now hold RST for twelve cycles after power-up, as the first reset of a conversion sequence
   must, and reset_cm then reads 10.6 mV. A reset between conversions stays at three cycles.

Bias current across corners (both op-amps)
   The op-amp benches were first fed from ideal 10 and 5 uA sinks. Fed from et_bias, a constant-gm
   reference whose current follows its res_high_po resistor (7.9 uA on IB1 at ss_cold, 13.4 uA at ff_hot), int1_ac at ff_hot
   gives 85.8 dB instead of 91.7 dB and 312 uA of supply current, and at ss_cold a unity-gain
   bandwidth of 19.8 MHz. All rows still hold, while the 86 dB target and the 250 uA budget at
   ff_hot are missed. The constant-gm reference is kept. It holds the input pairs' gm, and so
   Int1's bandwidth and settling, steady across the corners, which a reference with a flat
   current would not. The supply-current limit applies at tt (303 uA), the gain at ff_hot stays
   above its 80 dB limit, and the macro's 410 uA at ff_hot stays inside the 500 uA that tt must
   meet. The benches keep the real bias cell.

Mirrors built from multi-finger NMOS (Int1 op-amp)
   A 5/2 device with nf = 5 carried 3.8 times a 1/2 unit instead of 5 times, because the kit's
   model bins follow the finger width. Ratioed NMOS sinks and the whole second stage are built
   from repeated identical units.

Sink current 26% low (Int1 op-amp)
   The reference diode sat at 0.86 V of drain voltage and the sinks at 0.37 V. The reference
   diodes are cascoded so that both see the same drop.

First-stage common mode offset (Int1 op-amp)
   The first-stage common mode sat 36 to 50 mV above its target, because the two sides of the CMFB
   pairs worked at different drain voltages. The pairs are now 1 um long and drain into a matching
   cascoded dummy diode.

Output common mode offset (Int1 op-amp)
   The SC CMFB reference came from a plain PMOS mirror and left the outputs 25 to 47 mV off VCMO.
   It is now derived from an NMOS replica driving a PMOS load replica.

Gain of 72 dB at ff_hot (Int1 op-amp)
   The NMOS cascodes and the CMFB pairs fell into triode. The second-stage NMOS moved to 2.5/1,
   the CMFB mirror to 2/2 and the cascode bias device to L = 7; int1_ac at ff_hot then gave
   91.7 dB with an ideal 10 uA bias sink (85.8 dB from et_bias, see the next note).

Flicker noise (Int1 op-amp)
   White noise was 19 nV/sqrt(Hz), mostly from the NMOS sinks, and is now 14.5 nV/sqrt(Hz) with
   1/4 sinks and a 60 uA tail. At 100 kHz flicker noise still dominates (28 nV/sqrt(Hz) at tt in
   int1_ac). The noise row of the model will decide whether larger devices are needed.

Output common mode at large swing (Int2 op-amp)
   Undegenerated CMFB pairs saturated beyond 0.1 V, and at full swing the outputs went to 1.02 and
   0.52 V. 76 kOhm of degeneration with split tails keeps the CMFB linear to about 0.3 V.

Common-mode offset from mirror drain voltages (Int2 op-amp)
   Channel-length modulation between the IB diode, the bias feed, the tail and the sinks put the
   output common mode 20 to 36 mV low. Cascoding those devices and lengthening the sinks to 4 um
   brought it to +5 to +9 mV.

Bias deadlock in a ramped transient (Int2 op-amp)
   The operating point converged, but on a supply ramp the PMOS cascode bias and the NMOS bias
   waited on each other. The cascode bias branch is now fed from its own uncascoded 2.5 uA branch.

Headroom at 1.15 V output and 1.62 V (Int2 op-amp)
   The PMOS cascode left saturation and the gain fell to 58.8 dB at ss_hot. Wider cascodes and
   shorter top sources gave 66.3 dB.

Reference divider current (gain before trim)
   The chopped code of +0.7 FS was 1414 at every corner where the ideal modulator gives 1412, and
   -1010 at -0.5 FS where it gives -1008, so the gain was between 0.04% and 0.13% high. et_vcm's
   divider drew 4.58 uA from REFP to REFN, so the reference at the pins was 0.89954 V through the
   testbench's 50 Ohm (+0.051% of gain). The divider is now 18 units of 140 kOhm (0.38 uA at tt),
   and the charge-transfer bench (transfer) reads a gain error before trim of +0.008% at tt and
   +0.005% at ss_hot, where the conversion of +0.7 FS at tt gives 1412, the ideal code. Runs:
   ``signoff sim signoff/ellipse_tally.toml transfer --corner tt`` and ``conv --corner tt --at
   vin_fs=0.7`` on 2026-12-23.

Unchopped offset above its design target (Int1)
   Over four mismatch samples at ss_hot the charge-transfer bench read an input-referred offset
   of 1.4 to 5.2 mV, almost all of it the op-amp's own, against the plan's 2 mV target for the
   unchopped offset. Chopping removes it, the unchopped offset is a printed row only, and the
   charge injection was 52 to 177 uV. The input pair was not enlarged.

Drawn Int1 core
---------------

Empty device cells from a name clash (et_int1_ota)
   A helper procedure of the layout script named ``snap`` replaced Magic's own command, which the
   kit's generators call. Every device cell came out empty with no error and the GDS was still
   written. Magic's DRC caught it (nwell.4), and the script's procedures no longer share a name
   with a Magic command.

Well and MIM spacing (et_int1_ota)
   Neighbouring PMOS generator cells on one body had separate wells 0.47 um apart against the
   1.27 um rule, so one merged well is painted under each group. Unrelated metal 3 came within
   1.34 um of a MIM (capm.11), so the CMFB trunks were moved out and each output reaches its CMFB
   capacitor through a raised tab.

Via on the MIM contact (et_int1_sc)
   Magic refuses a via4 stacked on the MIM contact (564 errors). The via abuts the top plate
   beside the contact instead.

Bottom plates coupled into the summing nodes (et_int1_sc)
   The first extraction had 25.7 fF from bp to SUMN and 25.2 fF from bn to SUMP, from bottom-plate
   tracks on metal 4 beside the Ci top plates. That path bypasses the top-plate switch. In the
   charge-transfer bench v1 read in phase 1 moved by 1% of the bottom plates' step, and the fit of
   the steps left a residual of 1.3 mV. The bottom-plate and output tracks now run on metal 1
   under a grounded metal 2 sheet, with grounded metal 4 between each contact strip and the Ci
   plate beside it: 1.6 fF each. Grounded metal 3 between the units was not possible, because
   capm.11 needs 1.34 um from unrelated metal 3 in a 1.6 um gap.

Trim bit 2 heavy (et_int1_sc)
   On the extracted array the trim bench read bit 2 at 0.0532% a unit against 0.0521% for bits 3
   and 4, and the largest step at 0.0602% at tt and 0.0604% at ss_cold, over the 0.06% limit. The
   spare unit of the bit-3-to-0 rows was a shorted dummy on bit 2's track, whose top plate lay
   under the bridge-node line and added 1.1 fF to bit 2. The dummy is now joined to the grounded
   ring beside it, and the largest step is 0.0561% at tt and 0.0570% at ss_cold (``signoff sim
   signoff/ellipse_tally.toml trim --corner tt,ss_cold,ff_hot --samples 0``, 2026-12-23).

Trim bit 0 light (et_int1_sc)
   Every trim unit's bottom-plate net sees about 1.52 fF of fringe to the bridge node, which adds
   to the unit, but the bit-0 unit beside the track corridor saw 0.85 fF (P) and 1.31 fF (N): it
   lacked its share of a track along the rows and, on P, a neighbour's top via. Bit 0 read 4.5%
   light. A metal 2 stub along bit 0's own track level, under the strips, brings both sides to
   1.52 fF, and the largest step at ss_cold falls from 0.0570% to 0.0551%. Stubs on metal 4
   screened bit 1's track, and on metal 3 they broke the MIM spacing.

Summing nodes unbalanced (et_int1_sc)
   After the shielding SUMP had 113 fF to VSS and SUMN 77 fF, because the common-centroid row
   order of the Cs and Ci units gives SUMP's lines three gaps of the array and SUMN's two. The
   difference turns every common-mode movement of the summing nodes into a differential error.
   No row order that keeps the array common-centroid with one Ci type a gap is free of it, so
   grounded metal 4 was added on the N side. The two summing nodes now differ by 1.0 fF, the
   outputs by 1.0 fF and the top plates by 0.3 fF in total to the static nets. The balance is
   tuned to Magic's extraction, so any change to the array must read it again.

Trim unit over the capacitor corners (et_int1_sc)
   The kit's MIM corners move dw by 0.055 to 0.245 um, which changes the 3.5 um bridge more than
   the 5.45 um Cs units, so the effective unit moves by about +-2.7% over the corners (0.0507% at
   ff_hot, 0.0533% at ss_cold) against the plan's 2% span-error budget. The locked trim rows hold
   with margin at every corner, so the budget miss is recorded here and not mended.

Clock tracks across the P-side risers (et_int1_sc)
   Every control port entered at the left edge, so the metal 2 clock tracks ran from that edge
   across the P side's metal 3 risers (SUMP, TP, OUTN, BP, XP) and ended short of the N side's.
   The extraction gave SUMP 0.86 fF to the clocks against 0.10 fF for SUMN, and OUTN 0.90 fF
   against 0.39 fF for OUTP, and the charge-transfer bench read an unchopped offset of -121 uV at
   tt, almost all of it from the switches. The clocks and trim bits now come up from the bottom
   edge on metal 4, in two groups placed alike about the centre, one over OUTN's tracks and one
   over OUTP's, each over grounded metal 3. Each pair now differs by no more than 0.02 fF to the
   clocks (SUMP and SUMN 0.13 and 0.14 fF, OUTN and OUTP 0.41 fF each), and the unchopped offset
   is +9.4 uV (``make coupling``, and ``signoff sim signoff/ellipse_tally.toml transfer --corner
   tt``, 2026-12-23). The supplies, references and inputs stay on the side edges.

Summing nodes unbalanced again (et_int1_sc)
   With no clock tracks under it, SUMP's riser sees the substrate as SUMN's does, and SUMP came out
   1.4 fF heavier to the static nets. The grounded metal 4 strip under the SUMN spine now runs
   12 um further down over SUMN's riser, around its via stack. To VSS, VDDA, REFP, REFN and VCMI
   together, the summing nodes now differ by 0.12 fF, the outputs by 1.07 fF and the top plates by
   0.14 fF. The bottom plates differ by 11.3 fF (11.2 fF before), which the reference and input
   switches drive, so it moves no charge into the summing nodes.

Reset switch on one side (et_int1_ota)
   The reset switch stood to the right of the second stage, so g2p's track ran beside the lowest
   clock track of the CMFB switches (2.02 fF to P2B against 0.12 fF for g2n), and the clocks,
   entering at the right edge, crossed only the OUTN and g2n trunks (OUTN 1.15 fF against OUTP
   0.39 fF). The reset switch now has a level of its own, centred between the g2p and g2n trunks,
   with a VSS and a VDDA line between its tracks and the clock tracks, and the clock tracks run on
   to the left edge across both trunks. g2p and g2n now see 0.84 and 0.83 fF of clock, OUTP and
   OUTN 0.67 fF each (``make coupling``, 2026-12-23). Clock by clock a remainder is left: RST
   0.33 against 0.27 fF, P2B 0.09 against 0.14 fF. The cell is 76 x 149 um, and its own gain row
   gives 96.42 dB at tt and 91.77 dB at ff_hot.

Bias reference
--------------

No start at power-on
   The start-up detect node floated to mid-rail through coupling from VDDA, so the start-up leg
   never fired. A 53 fF capacitor and a leakage device now hold it low at power-on.

Cascode bias deadlock
   The PMOS cascode bias was mirrored from the NMOS gate line, which stayed off while the start-up
   leg pulled the PMOS gates down. The cascode bias now follows the PMOS gate line alone.

Headroom at 1.62 V
   The PMOS mirror needed 1.3 V of gate-source voltage at ss_cold. It is now 20/1 with two fingers.

Start-up from the zero-current state
   Start-up had been shown only on supply ramps, where the reference follows the supply. The
   bias bench now also holds the core's gate lines at their dead levels with the supply already
   at its final value and releases them at 1 us: the start-up leg brings IB1 within 5% in 6.7 us
   at tt, 5.5 us at ss_cold, 2.3 us at ss_hot and 0.05 us at ff_hot (``signoff sim
   signoff/ellipse_tally.toml bias_start``, 2026-12-23). The slow start at tt comes from the
   small pull-down that the start-up leg puts on the PMOS gate line. The same is done for every
   bias line of both op-amps in ota_start, with et_bias running.

Model bin with no valid output resistance
   An nfet of W = 0.42 and L = 20 fails a BSIM4 check at ss, which shows only as a time step too
   small at ss_cold. The device is now 8 um long.

Power-down
----------

PD comes in on VDDD levels and et_clkgen buffers it into PDI and PDIB, as it buffers RST. CLK
meets a NOR with PDI at the first gate, and both phase NORs take PDI, so every phase and LATCH sits
low and no edge passes. RSTI is RST or PDI, so both integrators stay in reset. The chopper's four
gate lines come from NORs with PD, so every input switch is open. In et_bias the gate lines pg and
vcp go to VDDA and ng and vcn to VSS. The output common modes of both op-amps then fall to VSS,
and the wake is set by Int1's switched-capacitor common-mode loop bringing them back.

Start-up leg idle after a short sleep
   With the core's lines clamped, the start-up sense node kept its charge on 53 fF, so a wake
   after a few cycles released the core in its zero-current state with the leg idle. MN17 now pulls
   the sense node low in PD, and MN18, gated by PDIB and in series with the leg's pull-down MN13,
   keeps the leg from fighting the clamp on pg. The planted fault that removes MN17 leaves IB1 at
   zero after both sleeps of the wake bench, which reads the window's 27 us and misses wake_us.

Op-amp mirrors running on their gates' charge
   With the bias core off, IB1 and IB2 floated and Int1's mirrors kept running on their gates'
   charge: at ff_hot VDDA drew 0.19 uA 51 us into the sleep and was still falling. MP11 and MP12 now
   pull IB1 and IB2 to VDDA in PD, and VDDA draws 0.087 uA, flat. Int2's VBN, a cascoded diode
   whose cascode turns off first, kept enough charge to run the CMFB tails (0.22 uA at ff_hot); M35
   now pulls it to VSS. Int1's own vbn is left free, since a clamp there saved 0.6 nA.

Second stage on its capacitors' charge (Int1 op-amp)
   g2p, g2n and ctl hold their running charge on the Miller and common-mode sense capacitors when
   the bias lines go, so the second stage would keep about 2 x 40 uA. MOFFP and MOFFN pull g2p and
   g2n to VSS and MOFFC pulls ctl to VDDA, with L = 1 for low leakage on those nodes. In the drawn
   cell the clamps sit in a level of their own between the reset switch and the CMFB switches,
   with VSS and VDDA lines between them and the clock tracks, and MOFFC has two fingers about a
   drain on the centre line. The cell grows from 76 x 149 to 76 x 155 um and still passes its own
   configuration. Its gain row reads 91.753 dB at ff_hot against 91.768 dB before. ``make
   coupling`` gives 0.84 and 0.78 fF from g2p and g2n to the clocks and 0.240 and 0.241 fF to PD.

Common-mode divider in sleep
   et_vcm's divider stays on the references in PD. Cut, its nodes would float on 12 pF and drift
   with junction leakage over a sleep of seconds, so the refill at wake (about 11 us to 1%) would
   depend on the sleep's length, which no bench of a few tens of cycles can show. Kept, it needs
   no switch in the divider while converting. It costs 0.34 to 0.42 uA of the PD current, which
   keeps the current asleep above its 0.2 uA goal at every corner.

Wake time and its reference
   The wake bench reads every line once a cycle, 20 ns before each CLK rise. A line's running
   value is its reading in the last cycle before PD first rises, and it is within 1% when it
   differs from that value by at most 1% of it, a PMOS gate line and ctl taken as their drop below
   VDDA and every other line as its voltage above VSS. The wake time runs from the fall of PD to
   the last reading outside 1%. The bench runs 15 cycles before its first sleep, because VCMO
   settles about 11 mV from its DC value under the clock's load: with 5 cycles the output common
   mode stayed more than 1% off its reference and the wake read the window's 27 us at tt. Every
   bias line is within 1% in the first cycle after PD falls, and Int1's output common mode is the
   last line at every corner, since the loop corrects about a quarter of its error a cycle.

Wake bench tolerances
   At ngspice's reltol of 1e-4 one wake run took 415 s at tt. At 1e-3 it took 135 s in 2.7 times
   fewer time points, and read 19.25 and 18.40 us after the short and the long sleep at tt
   against 18.78 and 18.75 us (20.75 and 20.41 against 20.17 and 19.94 us at ss_hot), within
   0.8 us. A charge tolerance of 1 pC halved the time again but let VCMO drift by about 1.5% under
   the clock, so ss_hot read as never settled and ss_cold as 26.9 us. It was dropped, and a
   largest step of 100 ns moved the short wake by 0.75 us, so the step stays at 50 ns.

Current asleep
   pd_current counts, for each of VDDA, VDDD, REFP and REFN, the current that its source delivers
   into the macro, and a pin that takes current back counts zero, so the divider's current from
   REFP to REFN counts once. It is the mean over the last cycle of a 52-cycle sleep, 51 us after PD
   rose, with CLK running. The parts are given in the README's results.

Benches moved by the clamps
   reset_cm at tt went from 13.5 to 17.4 mV, because the bench starts from an operating point where
   MOFFC's off leakage now places the floating ctl at 1.20 V instead of 0.90 V; without MOFFC it
   reads 13.5 mV again. The charge transfer's gain error at tt went from 0.00834 to 0.00818%, from
   the chopper's new gate drivers, inside the bench's resolution. The new devices move ngspice's
   mismatch draws, so the 30-sample rows now come from other dice than before.

Benches
-------

Numerical resolution of the comparator bench
   At the default reltol of 1e-4 a StrongARM resolves the simulator's own imbalance of about
   0.2 mV, so a 0.1 mV test says nothing. The comparator bench sets reltol = 1e-5 and vntol =
   1 nV for its own transient. It first ran at 1e-6, and 1e-5 gave the same decisions and a
   margin 12 ps longer at tt (3.304 against 3.292 ns) and 6 ps at ff_hot (2.466 against 2.460 ns)
   in 71 s against 131 s at tt (``signoff sim signoff/ellipse_tally.toml comp``, 2026-12-24).

Resolution of the charge-transfer bench
   The gain before trim must be read to 0.005%, 22 uV on a step of 0.45 V. On the schematics a
   fit of every step of v1 (a constant for each input, a shared DAC step and a shared leak) gave
   0.0064% at reltol 1e-5 and 0.0080% at reltol 1e-4 on the same transient at tt, with a
   residual of 1.6 and 2.5 uV, so the bench keeps the configuration's 1e-4. The first step after
   each reset carries the release of the reset switches and is fitted on its own. The SC CMFB
   node starts from an operating point in which it is driven by its continuous-time equivalent,
   so that the transient needs one reset cycle instead of twelve. That operating point was first
   a separate ngspice run whose result went into the transient by .ic; it is now the transient's
   own, with the drive let go through a switch 10 ns into the first reset cycle, which saves one
   ngspice start and one operating point a run. Alone at tt a run takes 35 s; in CI, beside up
   to 15 other processes, 41 s at most (Run time).

Output servo of the trim bench
   The static trim measurement holds Int1's outputs together with a DC servo. At unity gain the
   servo left the op-amp's input offset on the outputs (2.9 mV in one ss_cold mismatch sample),
   past the bench's own 2 mV check. The servo now has a gain of 100.

v1 read in phase 1 (charge-transfer bench)
   v1 was first read late in phase 1. On the extracted cells the bottom plates' coupling into the
   summing nodes moves v1 there by an amount that the next phase 2 takes back, and the fit left
   1.3 mV of residual and a false leak of 0.7% a cycle. v1 is now read at the end of each phase 2,
   and a term in the previous decision takes what coupling is left (0.09% of the DAC step after
   the shielding). The residual is 5 to 10 uV.

Chopper states compared in one transient
   The chopper bench first ran the two chopper states one after the other in one transient. It
   read 35 to 41 uV of asymmetry at ss_hot, and the same with the order of the states swapped,
   so the figure was the settling of the output common mode from the bench's operating point
   (9 mV over the first cycles) and not the chopper. The two states now run as two transients
   side by side from the same start, and the asymmetry at tt reads 0.3 uV.

Chopper residual near the bench's numerical floor
   When the SC CMFB drive moved into the transient's own operating point (above), the chopper
   residual of two ss_hot samples moved from 0.22 and 0.26 uV to 0.05 and 0.66 uV, and in the
   CI run of commit 18a7fbd the 30 samples read -1.5 to +2.2 uV with fit residuals up to 0.95 uV.
   A change of the start that no physical asymmetry follows moves the figure by 0.4 uV, so the
   bench resolves the chopper's asymmetry to about 1 uV. The row is printed only; the chopped
   offset row (50 uV, model) is far above that floor.

int1_ac on the extracted switched-capacitor cell
   int1_ac loaded a static copy of the op-amp with ideal MIM capacitors in place of Ci, Cs and the
   trim array, about 40% less than the extracted cell and its wires. It now keeps one copy of
   Int1: the copy runs the clocked transient in its loop, and the sources' dc values then hold it
   in phase 2 for the AC and noise analyses. The loop is broken at the op-amp's inputs, which take
   the drive, while the extracted et_int1_sc, the wires between the cells (et_int1_wires) and
   Int2's sampling capacitors load the outputs. The summing nodes end on the inputs of a replica
   op-amp, so that they keep the op-amp's input capacitance (about 0.13 pF each). The control
   section moves the loop links as resistors, because an ngspice switch read as open in every AC
   analysis. At tt the unity-gain bandwidth falls from 24.5 to 22.4 MHz and the phase margin from
   88.9 to 83.4 deg. The worst figures over the four corners are 85.9 dB (ff_hot), 17.4 MHz
   (ss_cold), 83.4 deg (ff_hot) and 97.1 and 127.6 deg for the two common-mode loops
   (``signoff sim signoff/ellipse_tally.toml int1_ac --corner C`` at each corner, 2026-12-23).
   A first version with a separate static copy took 2.8 times as long, and the single copy runs
   8% to 19% faster than the old deck.

Wire loads of Int1 estimated from the drawn pins
   The loads between and beyond the two drawn cells sit in a subcircuit of their own,
   et_int1_wires, which et_int1 instantiates and int1_ac places beside the cells. A 0.3 um metal 3
   line between grounded metal 2 and metal 4 gives about 0.28 fF/um (0.30 fF/um in a Magic test
   layout that is not kept): 20 fF on each summing node, 29 fF on each output between the cells
   and 22 fF for the run on to Int2 and the adder, which are not drawn yet and so are estimated,
   and 0.07 fF at each of the three crossings of OUTP and SUMP that the pin orders force.

Hold resistor too large (int1_ac)
   Holding the SC CMFB control node through 1e12 Ohm lost to junction leakage, and the gain read
   40 dB. The node is held through 1e8 Ohm.

Parameters in node positions
   A {vddd} written where an instance expects a node is read as a node name and leaves the pin
   floating. Benches drive such pins from sources.

Run time
--------

A conversion at tt was first timed on the schematics, one ngspice thread per transient.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - Chopped conversion of +0.7 FS as one transient (both halves and the swap under a second
       reset), ``time signoff sim signoff/ellipse_tally.toml conv --corner tt --at vin_fs=0.7``,
       with one other transient running beside it
     - 7 min 45 s
   * - The same with the two halves as two transients side by side (the conv bench as built),
       ``time signoff sim signoff/ellipse_tally.toml conv --corner tt -j 3``, three inputs and so
       six transients at once
     - 4 min 33 s

One transient came within 15 s of the 8-minute budget, so the conv bench runs the two halves of a
chopped result as two transients in parallel, each with its own power-up reset. Both forms gave
the same codes at +0.7 FS. CHOP still changes only while RST is high.

With Int1 extracted, every bench of the models configuration was run at once, ``time signoff sim
signoff/ellipse_tally.toml int1_ac int2_ac bias_start sw_ron conv reset_cm transfer chop comp
ota_start trim -j 8`` on 2026-12-23 (commit d719939). It took 38 min 46 s of wall time and
305 core-minutes of ngspice. The table gives each bench's runs and the sum of their wall times,
read from the run folders. With eight runs and the second processes of conv and chop sharing
eight cores, each run took longer than it does alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Processes a run
     - Sum of wall times
     - Longest run
   * - conv
     - 6
     - 2
     - 112 min
     - 19 min 52 s
   * - chop (30 samples at ss_hot)
     - 30
     - 2
     - 50 min
     - 117 s
   * - int1_ac
     - 4
     - 1
     - 45 min
     - 12 min 9 s
   * - trim (30 samples at 4 corners)
     - 120
     - 1
     - 34 min
     - 35 s
   * - transfer (4 corners, 30 samples at ss_hot)
     - 34
     - 1
     - 33 min
     - 84 s
   * - comp
     - 4
     - 1
     - 18 min
     - 4 min 54 s
   * - reset_cm
     - 4
     - 1
     - 13 min
     - 3 min 30 s
   * - ota_start, sw_ron, bias_start, int2_ac
     - 16
     - 1
     - 1.3 min
     - 8 s

That leaves no room in CI's 30 minutes, so the long settling at the start of three benches was
replaced by an operating point that drives Int1's SC CMFB node by its continuous-time equivalent
(ctl = vbref + output common mode - VCMO), from which the transient starts with .ic on ctl. conv
now resets for 3 cycles instead of 12 before each half, int1_ac settles for 20 cycles instead of
50 (its figures at tt are unchanged: 96.43 dB, 24.53 MHz, 88.89 deg, 129.3 deg), and the chopper
bench runs 5 cycles a state instead of 7. Alone, int1_ac then takes 3 min 47 s at tt, a sample of
the chopper bench 59 s for two states and the charge-transfer bench at ss_hot together on two
cores, and a conversion of +0.7 FS at tt 7 min 29 s for its two halves (14.8 core-minutes, with
the two runs above beside it).

CI over 30 minutes
   With those changes and KLU, the landing of commit 5096b38 still took 2040 s (34 min) in CI. Four
   causes were found by timing single runs at tt, each alone with one ngspice thread:

   - ngspice limits its step to the print step whenever that is under a fiftieth of the run, so
     ``tran 2n 42u`` in int1_ac (and ``tran 2n 40u`` in int1_ota_dc, ``.tran 1n 7.1u`` in comp,
     ``.tran 5n 16.5u`` in reset_cm, ``.tran 10n`` in conv) forced short steps through the settled
     parts of every phase. With a fourth argument of 20 ns (5 ns for comp, 50 ns for conv) the
     error control takes long steps there: int1_ac 4 min 7 s to 1 min 49 s with its figures to
     four digits, int1_ota_dc 51 s to 18 s with the same gain, comp 3 min 33 s to 2 min 41 s and
     reset_cm 91 s to 71 s with the same figures, conv 296 s to 280 s with the same codes and
     supply current. The transfer and chopper benches keep their 5 ns: at 25 ns the transfer run
     was 17% shorter but its offset moved by 0.9 uV, and the chopper residual is finer than that.
   - Each charge-transfer and chopper transient had its own operating-point run first (5.8 s with
     the ngspice start); the drive of the SC CMFB node now sits in the transient's own operating
     point (Benches, Resolution of the charge-transfer bench): 52 s to 35 s a transfer run.
   - In the trim deck, each of the 15 analyses solves its operating point again, and the direct
     Newton iteration failed each time before gmin stepping solved it. ``.options noopiter`` goes
     straight to gmin stepping: 12.5 s to 8.8 s a run, the transfers the same to 13 digits. KLU
     gave 8% there and is not used.
   - The three configurations ran one after another. ``make signoff`` now runs them side by side
     (``make -O``, each run's output printed whole), so that the drawn cells' own runs (71 s and
     13 s alone) fill cores that the main configuration's last runs leave.

   Tried and not kept: Gear integration (conv 8 min 0 s against 7 min 14 s, transfer no faster)
   and KLU in the trim deck. Looser tolerances were not tried: reltol = 1e-4 sets the
   charge-transfer bench's resolution (above).

The clean-clone CI run of commit 18a7fbd on 2026-12-23 (``.ci/run`` with an empty HOME) then took
1108 s (18 min 28 s) and exited 0: SIGNOFF PASS for both drawn cells, SIGNOFF OPEN for the main
configuration with every open item in signoff/pending, 57 pytest tests passed. The spec check of
the main configuration took 1099 s of it. The table gives each bench's runs in that check and the
sum of their wall times, read from the times of each run folder's command and log files. conv
and the chopper bench run two ngspice processes a run, so up to 16 processes shared the eight
cores, and a run took longer than it does alone: conv of +0.7 FS at tt 10 min 1 s against 4 min
56 s, a chopper sample 51 s at most against 27 s for two samples on four cores, a transfer run
41 s at most against 35 s. Alone, every per-sample run is within 40 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Processes a run
     - Sum of wall times
     - Longest run
   * - conv
     - 6
     - 2 (after one operating point)
     - 57.3 min
     - 10 min 17 s
   * - trim (30 samples at 4 corners)
     - 120
     - 1
     - 22.3 min
     - 19 s
   * - chop (30 samples at ss_hot)
     - 30
     - 2
     - 20.3 min
     - 51 s
   * - transfer (4 corners, 30 samples at ss_hot)
     - 34
     - 1
     - 19.4 min
     - 41 s
   * - comp
     - 4
     - 1
     - 9.0 min
     - 2 min 23 s
   * - int1_ac
     - 4
     - 1
     - 8.9 min
     - 2 min 28 s
   * - reset_cm
     - 4
     - 1
     - 6.2 min
     - 1 min 44 s
   * - ota_start, bias_start, int2_ac, sw_ron
     - 16
     - 1
     - 1.0 min
     - 7 s

That is 144 min of run time, about 220 process-minutes with the second processes of conv and
chop, in 18.3 minutes on eight cores. Two later clean-clone CI runs of the same benches, with
the same spec table to the digit, took 1336 s (commit a8d1468, documents only) and 1019 s (commit
20735e4, the ngspice runner tidied), so the same work varies by about 30% on this machine. The 8
to 13 minutes left under CI's 30 are for the model's benches, the sequencer's bench and its flow.

CI within 150 core-minutes
   The clean-clone CI run of commit e64fa18 took 31 min 21 s and 206 core-minutes on 8 cores. Two
   causes held most of it: the conversion at trtol 1 (entry "Conversion transient at trtol 1"
   below), and the offset bench, 30 samples of one charge transfer and two chopper transients,
   run a second time over all 30 samples by the planted chopper slip. The offset bench now runs
   the chopper bench alone, whose state-0 transient gives the unchopped offset and, from its
   summing nodes, the op-amp's offset and the injection. At zero input the gain before trim moves
   nothing, and the gain over mismatch (int1_gain_error_samples) comes from the trim bench's
   static measurement, now at every corner. The chopper slip is judged on offset_chopped_corners,
   the nominal die at the four corners: 4 runs of the bench against 30 (72 mV of chopped offset at
   ff_hot with the slip, 0.65 uV at most without). No row, corner or sample was dropped.

   The clean-clone CI run of commit 0cc62c6 on 2026-12-23 (``/usr/bin/time .ci/run`` with an empty
   HOME and CI=true) took 19 min 44 s and 146 core-minutes of user time (8766 s, and 169 s of
   system time), and ended in SIGNOFF PASS for all three configurations with 258 pytest tests
   passed. The main configuration's spec check took 1129 s of it and its faults 37 s. The table
   gives each bench's runs in that check and the sum of their wall times, read from the times of
   each run folder's files; conv runs its transient with four short model benches beside it, and
   the offset bench two chopper transients with Int2's operating point. The allocation is the
   share of the 150 core-minutes that each bench may take, which later work keeps; the sums of wall
times add up to 146 minutes, close to the run's 146 core-minutes of user time.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - Sum of wall times
        - Longest run
        - Allocation
      * - conv
        - 6
        - 61.5 min
        - 10 min 38 s
        - 62 core-min
      * - offset (30 samples at ss_hot, the nominal die at 4 corners)
        - 34
        - 32.1 min
        - 74 s
        - 32 core-min
      * - trim (30 samples at 4 corners)
        - 120
        - 19.7 min
        - 18 s
        - 20 core-min
      * - comp
        - 4
        - 7.4 min
        - 117 s
        - 8 core-min
      * - int1_ac
        - 4
        - 7.3 min
        - 113 s
        - 7 core-min
      * - inl
        - 4
        - 6.0 min
        - 95 s
        - 6 core-min
      * - reset_cm
        - 4
        - 5.3 min
        - 90 s
        - 5 core-min
      * - seq_flow (two cores)
        - 1
        - 2.7 min
        - 161 s
        - 3 core-min
      * - transfer
        - 4
        - 2.1 min
        - 34 s
        - 2 core-min
      * - ota_start, sw_ron, noise, bias_start, int2_ac, seq_bench
        - 21
        - 1.6 min
        - 8 s
        - 2 core-min

   The rest, 3 core-minutes, is the drawn cells' own configurations, the faults, the builds and
   pytest. The allocations add up to 150 core-minutes with no margin left, so the next bench that
   joins CI must come with a saving of its own.

Two OpenMP threads in the command benches' runs
   A second clean-clone CI run of the same benches (commit 106b90a, documents only after
   0cc62c6) took 169 core-minutes where the first took 146, with every conversion at the same
   time points and iterations and 35% more CPU time, so the machine's own speed set part of the
   figure. The ngspice installed here is built with OpenMP, whose default is two threads. signoff's
   .spiceinit sets one thread for the plain decks, but the command benches run ngspice in their
   own folders, where no .spiceinit is read, and the conversion and charge-transfer decks did not
   set it themselves (the other decks did). A charge-transfer run at tt took 50 s of CPU time for
   27 s of wall time with two threads, and 31 s for 31 s with one, run one after the other. Both
   decks now set ``num_threads=1``. The offset bench's sum of wall times fell from 29 to 22
   minutes. The clean-clone CI run of that commit (b13bc88, 2026-12-23) gave the same spec table
   as that of 0cc62c6 to the digit, in 22 min 13 s and 166 core-minutes (9966 s of user time).
   The same one-thread charge-transfer run took 31 s before that CI run and 23 to 27 s after it,
   so the machine ran at changing speed, and a CI run's user time here varies by about a quarter
   for the same work. The allocations above are kept. The work is below the 146 core-minutes of
   the run of 0cc62c6 by the charge-transfer runs' second thread, about 14 core-minutes by an
   estimate from the one-run comparison above (about 80 such runs, 19 s each), which was not
   measured in a whole CI run on a machine of steady speed.

CI over 150 core-minutes after power-down
   The clean-clone CI runs of commits 8bb6f99 and b79893c (2026-12-24) took 169 and 171
   core-minutes (10232 s of user time and 24 min 13 s on 8 cores for the second). Power-down had
   added the wake bench (4 runs of about 2 minutes), its planted fault, and to each of the six
   conversions the 32-cycle WAKE and 55 us asleep after DONE: of the 69468 accepted time points
   at tt and +0.7 FS, 12938 fall in the WAKE and 1246 in the sleep, and conv took 89 minutes in
   the sums of wall times against the 62 core-minutes allocated to it. ngspice's rusage of the conversion at tt and
   +0.7 FS, run alone from that CI run's folder (775 s): 69% of the time is the devices'
   evaluation and 14% the factoring, over 406220 Newton iterations, 69468 accepted and 26617
   rejected time points. The points gather in the 25 ns after each clock edge, about 400 a cycle,
   as many in the WAKE as in the conversion, since the clock generator and the switched-capacitor
   CMFB run through it. Each trial below ran alone or beside at most seven others from the CI
   run's folders (2026-12-24):

   - Device bypass (``.options bypass=1``): 22% less time in the conversion with the same codes,
     but the unquantised result moved by 2.0 uV at tt and 4.9 uV at ss_cold (against 1.3 uV
     between reltol 1e-4 and 1e-5 at ss_cold), Int1's gain in the charge-transfer bench by
     0.0015%, and reset_cm's deviation at tt from 17.4 to 12.9 mV. Not used anywhere.
   - itl4 = 25 or 50 and ``newtrunc`` in the conversion: the same iterations to the count.
   - trtol = 20 in the conversion: 40% fewer time points, but at tt the halves' codes moved from
     1412 and -1414 to 1408 and -1410 with the unquantised result within 0.1 uV, and at ss_cold
     the unquantised result by 22 uV: a decision near the comparator's threshold follows the
     step sequence. Not kept. trtol = 10 with reltol = 2e-4: 34% fewer iterations, but the halves
     at ss_hot read 1414 and -1414 and the unquantised result moved by 5.6 uV. Not kept.
   - trtol = 10 in the conversion: 11 to 15% fewer iterations, the same codes at the four
     corners and the unquantised result within 0.3, 0.8, 0.9 and 1.2 uV at tt, ss_cold, ss_hot
     and ff_hot, the supply current within 0.02 uA. Kept.
   - KLU in int1_ac, with the noise analysis back on the sparse solver (under KLU it printed no
     noise): 82 s to 56 s at tt with the same gain, bandwidth and common-mode margins and the
     phase margin 83.2934 against 83.2935 deg. Kept. trtol = 20 there moved the bandwidth in the
     fifth digit for no further gain.
   - trtol = 20 in reset_cm, comp and wake: 39%, 19% and 12% less time at tt, with the
     summing-node deviation 17.4306 against 17.4299 mV, the same decisions and the margin 3.313
     against 3.304 ns (2.477 against 2.466 ns at ff_hot), the wake 19.19 against 19.25 us and the
     current asleep 0.38690 against 0.38694 uA. Kept.
   - The chopper comparison of the offset bench at a 10 ns step limit: a third less time; at ss_hot
     samples 1 and 13 read -0.88 and -0.90 uV against -0.74 and -2.20 uV at 5 ns. Sample 13's
     5 ns figure is the outlier: trtol = 10 and 20 at 5 ns read -1.02 and -1.03 uV. The bench's
     resolution is about 1 uV against a limit of 50 uV. Kept; the charge-transfer bench, whose
     gain the model takes, keeps 5 ns.
   - The trim deck: gminsteps = 3 or 20, and nodesets in place of ``noopiter``, were slower. Of
     its 7.3 s, 2.6 s go to reading the netlist, whose mismatch parameters are expanded for each
     device (the kit's model files alone take 0.3 s).
   - Loop benches beside the conversion and in inl: KLU made the comparator's bench slower (it
     needed source stepping) and Int1's swing sweep no faster.

   The clean-clone CI run of commit 869e0f7 on 2026-12-24 (``/usr/bin/time .ci/run`` with an
   empty HOME and CI=true) then took 20 min 17 s and 146 core-minutes (8775 s of user time, 189 s
   of system time) and exited 0: SIGNOFF PASS for the two drawn cells, SIGNOFF OPEN for the macro
   with model_match_uv in ``signoff/pending``, 341 pytest tests passed. The macro's spec check took
   1115 s and its faults 81 s. Each changed bench's figures moved as its trial had shown (the
   conversion's unquantised result at tt 0.630035119 V, reset_cm at tt 17.4306 mV, comp_margin at
   ff_hot 2.477 ns, wake at tt 19.19 us); the worst chopped offset over the 30 samples is now
   1.77 uV (sample 28). The table gives each bench's runs in that check and the sum of their wall
   times, read from the times of each run folder's files; conv's sum leaves out the model's
   benches that run beside it at +0.7 FS, and offset's its second transient. The machine's speed
   varied by a quarter between CI runs of the same work (above), so 4 core-minutes under 150 is
   no margin to rely on: the next bench that joins CI must come with a saving of its own, and each
   bench keeps the allocation of the table.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - Sum of wall times
        - Longest run
        - Allocation
      * - conv
        - 6
        - 79.2 min
        - 854 s
        - 80 core-min
      * - trim (30 samples at 4 corners)
        - 120
        - 18.7 min
        - 17 s
        - 19 core-min
      * - offset (30 samples at ss_hot, the nominal die at 4 corners)
        - 34
        - 15.1 min
        - 45 s
        - 16 core-min
      * - inl
        - 4
        - 7.5 min
        - 115 s
        - 8 core-min
      * - int1_ac
        - 4
        - 6.9 min
        - 110 s
        - 7 core-min
      * - wake
        - 4
        - 4.5 min
        - 73 s
        - 5 core-min
      * - comp
        - 4
        - 3.9 min
        - 74 s
        - 4 core-min
      * - reset_cm
        - 4
        - 3.4 min
        - 55 s
        - 3 core-min
      * - seq_flow (two cores)
        - 1
        - 2.7 min
        - 160 s
        - 3 core-min
      * - ota_start, bias_start, sw_ron, int2_ac, noise, seq_bench
        - 21
        - 2.0 min
        - 10 s
        - 2 core-min

   The rest, 3 core-minutes, is the drawn cells' own configurations, the faults, the builds and
   pytest.

   The clean-clone CI run of commit 8c70f51 (documents only after 869e0f7, 2026-12-24) gave the
   same spec table to the digit in 21 min 16 s and 153 core-minutes (9199 s of user time), three
   over the limit for the same work. Two more changes followed, each with the same printed
   figures. The trim bench runs the trim condition (1.8 V, 27 C) in the corner's own ngspice run
   after the corner's analyses, set by ``option temp`` and the supply sources, which saves a
   second setup of the deck at the three corners other than tt; run from that CI run's folders,
   ss_cold sample 2, ff_hot sample 5, ss_hot sample 6 and tt sample 1 printed every trim figure
   as that run had. And each bench process starts numpy's OpenBLAS with one thread: its pool of
   a thread a core took about 0.3 s of CPU time at each import, and the algebra here is far too
   small to use it. The clean-clone CI run of commit 7040703 (2026-12-24) then took 17 min 39 s
   and 128 core-minutes (7659 s of user time), exited 0 with the same spec table to the digit,
   and its six conversions' ngspice analysis times summed to 3434 s against 4823 s in the run of
   8c70f51 with the same decks, so the machine's load, not only the work, moved the figure
   (conv's sum of wall times 57.6 min, trim's 17.4 min, offset's 20.2 min).

Model, trim procedure and sequencer
-----------------------------------

A chopped pair with the sequencer in one transient
   With et_seq in the conversion through d_cosim, the power-up reset, the first half, the reset
   with the chop swap and the second half run as the product runs them, in one transient of
   147 clock cycles. ``time signoff sim signoff/ellipse_tally.toml conv --corner tt --at
   vin_fs=0.7`` took 12 min 39 s of wall time (13.5 core-minutes with the model's benches beside
   it) on 2026-12-23, over the 8 minutes that a conversion was budgeted, while three other
   simulations shared the machine. The two halves side by side would need et_seq to start its
   second half without the first, which the logic can't do as the product runs it, or RST and
   CHOP from testbench sources, which drops the check that the sequencer and the Python
   decimation agree on the D trace. The conversion therefore stays one transient, with the
   bench's time-out raised to 45 minutes. ss_cold, whose halves took about twice as long as tt's
   in CI, is expected near 25 minutes and sets the length of CI.

Gain before trim, static against charge transfer
   The trim bench takes each sample's gain before trim from a static measurement (the input's
   charge against the DAC's, with the switches held), because 120 charge-transfer runs do not fit
   in CI. At tt it read +0.0175% (+0.0043% of it the references' DC drop at the pins), while the
   charge-transfer bench gave +0.0064% for the same circuit. On the schematics the two agree
   (+0.0085% static, +0.0087% charge transfer), so the difference came with the extraction. The
   static bench drives the input nets with its AC source, while in a conversion they are static.
   The extracted et_int1_sc couples INP and INN into the summing nodes (0.13 to 0.19 fF each),
   the bridge nodes (0.9 and 1.2 fF), VCMI and the phase lines, so the static bench counted charge
   that no conversion moves. With those capacitors deleted from the extracted netlist, the static
   bench read +0.0081% and the charge transfer +0.0066%, against +0.0064% with them. The static
   bench now repeats its input drive with the bottom plates on the references and takes that
   transfer out (input_coupling_pct, 0.0094% at tt). It reads +0.0081% at tt (array 0.0038%,
   reference drop 0.0043%), the same to 1e-6 as with the capacitors deleted. The 0.0017% left
   to the charge transfer is that bench's resolution: at reltol 1e-5 it reads +0.0059%, and its
   fit leaves 5.6 uV a step on the extracted cell. A drive at 1 kHz instead of 10 kHz moves the
   static figure by 0.00005%, and the kit's MIM model has no voltage coefficient. Runs: ``signoff
   sim signoff/ellipse_tally.toml trim --corner tt --samples 0`` and ``transfer --corner tt``,
   with and without ``--schematic``, on 2026-12-23, and their decks run again by ngspice with the
   capacitors deleted, the drive frequency changed or reltol = 1e-5.

   The model also took a drop of the references' mean switching current in the testbench's
   50 Ohm (+0.0026% at 0.7 FS). The references have no decoupling, so the charge of each DAC step
   settles within nanoseconds, and that drop is not on the bench. The model's benches now give it
   a reference impedance of zero, and gain_pretrim prints the parts of the gain: array_pct,
   ref_drop_pct and input_coupling_pct (the last taken out).

Trim step from the schematic
   The trim procedure picked the code with the schematic's step (0.0543%) while the drawn array's
   unit is 0.0507% (ff_hot) to 0.0534% (ss_cold). A die 0.78% high would be left at +0.05% with
   code 2, and every sample of the trim bench stayed at code 16, where the step does not matter,
   so no row saw it. The procedure now fits the gain at code 16 and again at code 0 with the
   same inputs and takes the die's own step from the two fits. With the test's parts, whose step
   is 7% below or 2% above the schematic's, it picks the best code at every gain across the
   span, where the schematic's step picks code 3 for a part whose best code is 2.

INL read at every step edge
   Against the line through the results at -0.9 and +0.9 FS, the ideal loop (schematic
   coefficients, OSR 256) read 1.1796 LSB14 on 1801 inputs, 1.2083 on 7201 and on 28801, and
   1.2750 on 115201. The grids of 7201 and 28801 agree only because their worst input is a point
   that both contain. The chopped result is a staircase of about 600,000 steps over the span,
   2.7 uV wide on average, and its largest deviation lies at a step edge, which a grid under-reads
   by up to one spacing. Holding the figure within 0.02 LSB14 would need about 1.6 million inputs,
   beyond 40 s a corner. The model now cuts the input span wherever a decision changes, which is
   exact because y rises with the input under a fixed run of decisions, and the deviation is read
   at both edges of every step. The ideal loop reads 1.3143 LSB14 that way (598,948 steps), the
   same whether the crossings are found from pieces of 100 uV or 20 uV (``make stretch``,
   2026-12-23). The inl bench checks its 200 worst steps and 2000 drawn ones against direct runs
   of the model. At tt it prints inl14 1.3156 LSB on the end-point line, 1.3435 on the
   least-squares line, 0.1193 for the analog result (the circuit's own bend) and 1.3143 for the
   ideal loop (quantisation), in 29 s of model time (``signoff sim signoff/ellipse_tally.toml inl
   --corner tt``, 2026-12-23). Against the true line the ideal loop reads 1.1415 LSB14. Int1's
   state reaches 0.674 V and Int2's 0.337 V at the step edges, against 0.667 and 0.337 V on a grid.

INL at OSR 512 and the staircase search in C
   At OSR 512 the chopped result has 9.38 million steps over the span, and the numpy search took
   222 s of CPU time at tt on the inl run's circuit terms, against 20 s at OSR 256. The search now
   runs in C (ellipse_tally/plateaus.c, built by gcc on first use, without fused multiply-add),
   step for step as the numpy search takes it, numpy's interpolation included, so that both give
   the same pieces to the bit (tests/test_kernel.py holds them equal at OSR 16, 40 and 512). The
   settling look-ups run on the segment of the op-amp table that the knots' spacing points to, and
   a state that leaves it is integrated again one exact look-up at a time. At tt the OSR-256
   search takes 2.5 to 3.5 s and the OSR-512 one 41 to 51 s, by the machine's load. The inl bench
   prints 0.6151 LSB15 (0.3076 LSB14) at OSR 512, worst at +0.89845 FS, with every OSR-256 figure
   as before (``signoff sim signoff/ellipse_tally.toml inl --corner tt --samples 0``,
   2026-12-24). Its run took 158 s of user time against 93 s before, 69 s of it model time under
   a load of four other processes (48 s alone).

Fifteen bits: loop gains (first attempt)
   The ideal loop at OSR 256 was run over (k1, k2) = (a1 c1, a2 c1 c2) from 0.30 to 2.00 in steps
   of 0.05 and from 0.05 to 1.00 in steps of 0.025, c1 and c2 kept. A pair counted only while
   Int1 stayed within 1.5 Vr c1 = 0.675 V and Int2 within 5 Vr c1 c2 = 0.337 V at every step. The
   best pair, k1 = 0.65 and k2 = 0.175, gives 1.957 LSB15 on the end-point line (1.957 on the true
   line), against 2.629 (2.283) for the schematics' pair (0.750, 0.199). Missed (``make stretch``,
   2026-12-23).

Fifteen bits: fixed offset after the chopper (second attempt)
   A constant input-referred offset of 0.5 to 5 mV was added in both halves with the same sign
   after the chopper, so that chopping cancels it. The ideal loop is best at 2.0 mV with 1.452
   LSB15 (1.420 on the true line), and with tt's circuit terms at 1.5 mV with 1.370 (1.798 on the
   true line). The offset also takes Int2 to 0.368 V at 2 mV, beyond its 0.337 V. Missed (``make
   stretch``, 2026-12-23).

Fifteen bits: three-level quantiser (third attempt)
   Two comparators at y = -t and +t give d in {-1, 0, +1}, the DAC's zero level shorts each Cs
   pair's bottom plates, and the decimation is unchanged. On the ideal loop, INL15 on the
   end-point line is 2.112, 1.070, 0.680, 0.715, 0.787, 0.856 and 0.986 LSB for t = 0.10, 0.15,
   0.175, 0.20, 0.225, 0.25 and 0.30 V. At t = 0.2 V Int1 reaches 0.446 V and Int2 0.200 V, and
   thresholds moved 20 mV either way give 0.61 to 0.77 LSB. With tt's circuit terms it reads
   0.765 LSB (1.009 against the least-squares line), while against the true line the figures stay
   at 1.2 to 1.6, set by the end results (``python3 -m ellipse_tally.stretch --only quantiser
   --errors`` on the errors of the inl run at tt, 2026-12-23). It is the only attempt that reaches
   the row, by 0.23 LSB15 and at tt alone. The circuit would need a second comparator with its own
   threshold of about 0.2 V at y (et_comp), a three-way gating of the DAC phases (et_clkgen), a
   switch shorting each Cs pair's bottom plates (et_int1_sc) and a signed two-bit decision into
   the decimator (et_seq). The other three corners, and moved thresholds together with the
   circuit terms, must run in the model before it is built, so the row stays open.

Noise at the corner's MIM capacitance
   The noise estimate took Cs and Cs2 at the nominal MIM value at every corner. It now reads the
   corner's capacitance per area and edge growth from two MIM squares (10 and 40 um) simulated
   with the corner's models, and applies them to the schematics' capacitors. At ff_hot Cs is
   863 fF against 1003.5 fF: kT/C goes from 7.02 to 7.57 uV and the total from 9.80 to
   10.21 uVrms, while tt is unchanged at 9.21 uVrms (``signoff sim signoff/ellipse_tally.toml
   noise --corner tt`` and ``--corner ff_hot``, 2026-12-23; the ff_hot figure before is the same
   run's densities with the nominal capacitors).

Summing-node parasitic in the model
   The parasitic of each summing node was added unscaled to 1 + c. It is given against Cs and sits
   on the summing node in both phases, so the step is now v[n+1] + (1 + c (1 + p)) s(v[n+1]) =
   v[n] + (1 + c p) s(v[n]) + charge. No bench feeds it yet, so no figure moved.

Int2's offset left out of the unchopped offset
   Int2 integrates c2 (v1 - o2) each clock, and its reset holds its summing nodes at VCMI with its
   outputs shorted, so its output starts at -(1 + c2 p2) o2. It refers to the input as
   -o2 (c2 N + 1 + c2 p2) / (c1 c2 N (N - 1) / 2), about -0.016 o2 at OSR 256, and chopping
   cancels it. The offset bench takes o2 from two operating points of Int2's op-amp (0.9 s). At
   ss_hot, samples 1 and 2 moved the unchopped offset from 2527.9 to 2583.4 uV (o2 = +3443 uV) and
   from 987.9 to 945.8 uV (o2 = -2614 uV), with the chopped offset unchanged (``signoff sim
   signoff/ellipse_tally.toml offset --corner ss_hot --samples 2``, 2026-12-23). Int2's deck holds
   other instances than the chopper bench's, so its sample k is another die's Int2.

Model against the unquantised conversion
   conv now reads Int2's output at the end of each half's last integration and holds the
   transistors' unquantised chopped result against the model's (model_match_uv, at most 15 uV).
   The first run at tt read 26.4 uV, with the ideal modulator 27.5 uV away, so the row could not
   tell the model from the ideal (``signoff sim signoff/ellipse_tally.toml conv --corner tt --at
   vin_fs=0.7``, 2026-12-23). Two terms were missing. The residue v2 / (c1 c2 N (N - 1) / 2) was
   scaled with the schematic's c1, while the drawn Cs and Ci integrate with c1 = 0.5047, which
   moved the result by 7 uV. And the charge-transfer bench counts the bottom plates' coupling into
   the summing nodes, 0.085% of the DAC charge that arrives one cycle late, as DAC charge, which is
   right for a long conversion, while in an incremental one it acts on the first-order sum of the
   decisions and lowers the gain by about 2 e / (N - 1), 0.0027% (17 uV) at OSR 64. The residue is
   now scaled by the c1 that the same run's charge-transfer bench measures, and the model carries
   the late share (dac_echo). The same run then reads 2.2 uV, with the ideal 34.7 uV away. The
   trim bench's static measurement has no late share, which at OSR 256 leaves 0.0007% of gain out
   of the trim rows.

Model against the conversion after power-down
   In the clean-clone CI run of commit 8bb6f99 (2026-12-24) model_match_uv read 18.99 uV at
   ss_cold against its 15 uV, with 11.6 uV at ff_hot, 5.4 uV at ss_hot and 0.5 uV at tt. The
   transistors' unquantised result at ss_cold moved by 0.4 uV from the run of commit 0cc62c6
   (16.7 against 16.3 uV above the ideal modulator), although the conversion now starts from
   sleep. The model moved by about 6 uV: the charge-transfer bench read Int1's gain before trim at
   +0.0078% at ss_cold against +0.0068% at commit 533dbac (``signoff sim
   signoff/ellipse_tally.toml transfer --corner ss_cold`` on both), after the chopper's and the
   clock generator's gate drivers changed for power-down. That is the bench's own resolution
   (Resolution of the charge-transfer bench), and the row stands in ``signoff/pending``. Across
   the corners the transistors sit 16.7 to 48.0 uV above the ideal modulator and the model 29.6
   to 36.4 uV, so a term that grows with the circuit's speed is missing from the model or the
   charge transfer. First attempt: the model's charge transfer at reltol 1e-5, with the
   conversion's own transistor results of that CI run, gave 3.1, 9.8, 1.0 and 15.05 uV at tt,
   ss_cold, ss_hot and ff_hot (the loop benches run again on that run's netlists, 2026-12-24),
   which still misses at ff_hot and costs a second charge-transfer run a corner, so it was not
   kept. The conversion itself is not what limits the row: the ss_cold conversion of the
   clean-clone CI run of commit b79893c, run again from its run folder with ``.options
   reltol=1e-5`` (2026-12-24, 25 minutes, 144062 time points against 69468), gave the same codes,
   1414 and -1414, and an unquantised result 1.3 uV below that of reltol 1e-4. The 19 uV lie
   between the model's gain and the conversion's, so the next attempt is a term of the model or
   of its charge-transfer bench, not a finer conversion.

Trim inputs spread over 2 mV
   With the two inputs each spread over +-1 mV, the trim procedure's fit erred by 0.0016% rms and
   0.0031% at worst over 219 synthetic parts of the model (gain up to +-0.9%, offset up to
   1.5 mV), beyond the 0.003% budget. Over +-2 mV with 21 chopped OSR-256 conversions a side it
   is 0.0009% rms and 0.0021% at worst. The ideal converter's own gain at OSR 256 (+0.0040%) is
   measured with the same fit over +-20 mV, since its quantisation at the two trim inputs alone
   biased every part by up to 0.0015%.

A mismatch sample is a die only within one deck
   ngspice draws the mismatch of each device in the order of the deck's instances, so one more
   transistor in the comparator deck moved sample 2's offset from 3.24 mV to 0.64 mV. The
   charge-transfer and chopper transients of the offset bench share their instances, so the
   offset model's parameters come from one die. The trim bench's sample k, and the block benches'
   sample k, are other dies than the offset bench's.

Model fault aimed at the chopped offset
   The noise estimate is 9.2 uVrms at tt against 40 (signoff sim of noise at tt): kT/C 6.6,
   Int1 white 4.5, Int1 flicker 4.6, Int2 0.45. Int1's input pair with a quarter of its fingers
   raised the flicker coefficient 2.3 times (.noise of the extracted op-amp with the pair's
   fingers narrowed), about 10.8 uVrms in all. The INL of the model is 1.22 LSB at tt and moves
   only below 40 dB of Int1 gain or with a reference impedance above about 500 Ohm. No slip a
   designer could make moves those rows past their limits, so the model's planted fault is a
   chopper slip aimed at offset_chopped (30 runs): the PMOS body of one chopper gate on VSS.
   Applied by hand to a sample at ss_hot it gave 71 mV of chopped offset.

Conversion transient at trtol 1
   The chopped conversion with et_seq through d_cosim took 12 min 39 s at tt against 7 min 45 s
   without it, and 19 min 20 s at commit 96e0394 (``time signoff sim signoff/ellipse_tally.toml
   conv --corner tt --at vin_fs=0.7``, 2026-12-23, beside other runs). ngspice lowers its
   transient tolerance factor trtol from 7 to 1 in any deck that holds an XSPICE device unless the
   control variable xtrtol is set, and its log says so ("Reducing trtol to 1 for xspice 'A'
   devices"). conv was the only such deck, so it alone ran at trtol 1, with about 1.9 times the
   time points. The deck now sets ``xtrtol=7``, the value of every other bench, and prints
   ngspice's ``rusage all`` after the run. On a deck stopped after 30 cycles at tt, the
   co-simulated circuit at xtrtol 7 takes 16927 time points, 4660 rejected, against 16937 and
   4659 for the same circuit with RST and CHOP from sources, so the bridges and d_cosim force no
   time points of their own, and S left on digital nodes, a 100 ns largest step, or xtrtol 3 and
   5 gained nothing worth keeping. The whole conversion at tt then took 9 min 32 s with 59647
   accepted points against 112101, the same codes (1412, -1414), S (2826), err_pct_fs and supply
   current to 0.001 uA, and the unquantised result 0.7 uV apart, which is time-step noise. About
   63% of a cycle's points fall in the 50 ns after each phase edge, 19% in the 4 ns of the
   comparator's regeneration and 9% on the CLK rise.

Flow script blind to errors
   The flow script fed its STA commands to OpenROAD on standard input, where a failing command is
   reported and the next still runs: with a bad SDC path OpenROAD printed ``[ERROR STA-0340]``,
   exited 0 and gave a setup slack of 1e39. Each corner's Tcl is now written to a file and passed
   as a script, so the first error ends OpenROAD with exit 1. Any line naming an error, a critical
   message, a segmentation fault or a core dump in the flow's or STA's logs fails the run. All 22
   outputs must have a finite setup slack, and the worst setup path must end at an output, because
   the 990 ns output delay leaves the outputs the least time: with ``set_output_delay`` removed,
   every output read INF and the worst path ended at a register with 473.1 ns, which both checks
   now fail (flow/sta_checks.sh, tests/test_flow_checks.py). The slow corner is ss_n40C_1v60 in
   the flow's repair and in timing, where the synchroniser's CLK-to-Q is 0.807 ns against
   0.785 ns at ss_100C_1v60. ``signoff sim signoff/ellipse_tally.toml seq_flow`` on 2026-12-23:
   no routing violation, setup slack 6.62 ns slow and 8.80 ns fast, hold slack 0.87 ns slow and
   0.23 ns fast, in 2 min 15 s on two cores.

Unknown OSR_SEL at START (et_seq)
   seq_bench had no case with an unknown input. With OSR_SEL unknown on the CLK rise that takes
   START, the RTL never ended its first half in simulation, because the half-end compare against
   a count chosen by an unknown select was never true. The half now ends at
   ``count == 255 || (!osr && count == 63)``, the same logic in silicon, which ends each half at
   255 when the OSR is unknown. The bench holds the RTL to this: an unknown START is not taken in
   idle and is ignored while busy, an unknown OSR_SEL away from the START sample is ignored, and
   an unknown OSR_SEL at the START sample runs the conversion at OSR 256 to DONE with every
   output known. Further cases put POR_N in the second half at OSR 64 and on the last decision at
   OSR 256. seq_bench runs 35 cases with 0 failures and 0 unknown outputs, and the planted
   held-over fault still gives 38 failures (``signoff sim signoff/ellipse_tally.toml seq_bench``,
   2026-12-23).

Trace recorder left behind
   tests/cases/record_conv_trace.py called Timing.samples and Timing.start, which no longer
   existed, and read two waveform files that conv no longer wrote. It now reads the one conv.dat
   of a conv point by column name, takes each half's decisions through conv.halves and the
   held-over decision on the CLK rise after which RST falls, and refuses another point than tt
   and +0.7 FS or a short, garbled or missing file (tests/test_record_conv_trace.py). Recorded
   from conv runs at tt of commits 96e0394 and 1a98cff, the decisions equal the committed trace.

Flow script under make test
   The clean-clone CI run of commit 9d9b660 (2026-12-23) failed only at seq_flow: the stock
   flow stopped with "No rule to make target 2_1_floorplan.sdc". ``make signoff`` runs the
   configurations with ``make -O -j``, and its MAKEFLAGS reached the flow's own make, whose
   targets then raced. flow/et_seq.sh now drops MAKEFLAGS, MFLAGS and MAKELEVEL before it calls
   the flow. Every other row of that run was met, the three planted faults were caught, and the
   run took 35 min 2 s, over CI's 30-minute aim.
