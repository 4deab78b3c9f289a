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
   in 64 cycles, each within a single time step of 0.7 ns well after the decision, which points to
   the simulator stepping a bistable node across to its other state rather than to a physical
   cause. Either way the decision must not depend on the latch holding for long: LATCH is now
   high only from the fall of P1 to the fall of P1D (about 4.4 ns at tt), a three-input NOR of P1,
   CLK and P1DB in the clock generator. The set-reset latch then holds D through phase 2 and the
   next phase 1, so the DAC and the decimation always see the same D; a comparator that has not
   decided within the window leaves the previous D, which the loop treats as a comparator error.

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
   bandwidth of 19.8 MHz. All rows still hold; the 86 dB target and the 250 uA budget at ff_hot are
   missed, and the corner work must take them up. The benches keep the real bias cell.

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

Model bin with no valid output resistance
   An nfet of W = 0.42 and L = 20 fails a BSIM4 check at ss, which shows only as a time step too
   small at ss_cold. The device is now 8 um long.

Benches
-------

Hold resistor too large (int1_ac)
   Holding the SC CMFB control node through 1e12 Ohm lost to junction leakage, and the gain read
   40 dB. The node is held through 1e8 Ohm.

Parameters in node positions
   A {vddd} written where an instance expects a node is read as a node name and leaves the pin
   floating. Benches drive such pins from sources.

Run time
--------

A conversion at tt was timed on the 8-core design machine, one ngspice thread per transient.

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

One transient came within 15 s of the 8-minute budget, so the conv bench now runs the two halves
of a chopped result as two transients in parallel, each with its own power-up reset. Both forms
gave the same codes at +0.7 FS (1414 and -1414). CHOP still changes only while RST is high,
during the power-up reset of the swapped half. A whole ``signoff run`` of the configuration with
the one-transient bench took 10 min 21 s with ``-j 8``.
