# ellipse-tally

ellipse-tally is a hard macro for a wearable health chip: a fully differential, switched-capacitor,
second-order incremental feed-forward delta-sigma ADC on SKY130 at 1.8 V (1.62 to 1.98 V, -10 to
70 C). It converts battery and skin-temperature bridge voltages. Each result is two conversions
with the input polarity swapped (system chopping), so offset and charge injection cancel. A 5-bit
capacitor trim sets the gain after production test. The OSR is 64 or 256.

## Block diagram

```
 INP,INN --5k--> et_chop --u--> et_int1 (Int1: op-amp + Cs 1 pF, Ci1 2 pF, DAC, trim) --v1--> et_int2 --v2--+
                   ^              ^ REFP, REFN, TRIM[4:0]                                                  |
                  CHOP            |                                                                        |
                 u, v1, v2 ------------------------> et_adder (b0 u + a1 v1 + a2 v2) --y--> et_comp --D----+
                                                                                                            |
 CLK --> et_clkgen: P1, P1D, P2, P2D, P2DP = P2D.D, P2DN = P2D.!D, LATCH  <----------------------------------+
 et_bias: IB1 (Int1), IB2 (Int2)        et_vcm: VCMO 0.9 V, VCMI 0.5 V, VCMC 0.55 V from REFP/REFN
```

The loop, with one step n per 1 MHz clock, d[n] = +-1 and Vr = REFP - REFN = 0.9 V:

    y[n]    = b0 u + a1 v1[n] + a2 v2[n]
    v1[n+1] = v1[n] + c1 (u - d[n] Vr (1 + t)),   t = (16 - code) s
    v2[n+1] = v2[n] + c2 v1[n]
    D       = sum over n of (N - 1 - n) d[n],      u_hat = Vr D / (N (N - 1) / 2)

with c1 = 1/2, c2 = 0.15 and b0 : a1 : a2 = 1 : 1.5 : 2.667. The chopped result is
(u_hat(+u) - u_hat(-u)) / 2.

## Results

Int1 (et_int1_ota and et_int1_sc) is drawn, and every figure below that involves it comes from
its extracted layout (capacitance only) with the other blocks as schematics (transistor level,
kit models, junction areas and estimated wire loads). The figures come from the `signoff run`
of every configuration in `.ci/run` on a clean clone of commit 18a7fbd on 2026-12-23 (the
spec table that it leaves in build/signoff/ellipse_tally/spec/table.md), at the four corners of
the specification (tt 1.8 V 27 C, ss_cold 1.62 V -10 C, ss_hot 1.62 V 70 C, ff_hot 1.98 V 70 C)
and, where a row asks for it, 30 mismatch samples. The worst value is given. CI runs every row
again on each landing.

| row | limit | value | from |
|---|---|---|---|
| int1_gain | at least 80 dB | 85.9 dB (ff_hot); 96.4 dB at tt | extracted |
| int1_gain_stretch (tt) | at least 90 dB | 96.4 dB | extracted |
| int1_ugb | at least 12 MHz | 19.0 MHz (ss_cold) | extracted |
| int1_pm | at least 60 deg | 88.2 deg (ss_cold) | extracted |
| int1_cm1_pm | at least 45 deg | 96.7 deg (ff_hot) | extracted |
| int1_cm2_pm | at least 45 deg | 129.1 deg (ff_hot) | extracted |
| int2_pm | at least 60 deg | 75.8 deg (ff_hot) | schematic |
| int2_cm_pm | at least 45 deg | 92.1 deg (ss_cold) | schematic |
| bias_startup | at most 20 us | 0.0015 us (ss_cold) | schematic |
| conv_tt (-0.5, 0, +0.7 FS) | at most 0.1% FS | 0.0496% FS (-0.5 and +0.7 FS), 0 at 0 FS | extracted Int1 |
| conv_p07 | at most 0.1% FS | 0.0496% FS at every corner | extracted Int1 |
| supply_current (tt) | at most 500 uA | 303 uA (236 uA at ss_cold, 412 uA at ff_hot, printed only) | extracted Int1 |
| trim_low | at most -0.775% | -0.803% (ff_hot, 30 samples) | extracted Int1 |
| trim_high | at least +0.725% | +0.766% (ff_hot, 30 samples) | extracted Int1 |
| trim_step_max | at most 0.06% | 0.0554% (ss_cold, 30 samples) | extracted Int1 |
| trim_step_min | at least 0.04% | 0.0492% (ff_hot, 30 samples) | extracted Int1 |
| int1_gain_error (project row) | at most 0.03% | 0.0067% (ff_hot) | extracted Int1 |
| int1_gain_error_samples (project row, ss_hot) | at most 0.03% | 0.0073% (30 samples) | extracted Int1 |
| bias_dead_start (project row) | at most 20 us | 6.7 us (tt) | schematic |
| ota_start (project row) | at most 20 us | 0.80 us (ss_cold) | extracted Int1 |
| comp_errors (project row) | 0 | 0 at every corner | extracted Int1 |
| comp_margin (project row) | at least 0 ns | 2.45 ns (ff_hot, window 3.06 ns) | extracted Int1 |
| sw_ron (project row) | at most 10 kOhm | 7.3 kOhm (ss_cold) | extracted Int1 |
| reset_cm (project row) | at most 50 mV | 19.3 mV (ss_cold) | extracted Int1 |
| int1_offset (printed, ss_hot) | none | 0.30 to 4.5 mV unchopped over 30 samples | extracted Int1 |
| chop_residual (printed, ss_hot) | none | 0.025 to 2.2 uV over 30 samples, near the bench's numerical floor of about 1 uV | extracted Int1 |

The model and logic rows, and the conversion with et_seq in the loop, come from single benches
run with `signoff sim` on the working tree of this landing on 2026-12-23 (named below), before
the CI run that lands it:

| row | limit | value | from |
|---|---|---|---|
| model_match (tt) | at most 0.1% FS | 0: the model's chopped OSR-64 word of +0.7 FS is 2826, as the transistors' (conv at tt) | model against extracted Int1 |
| conv_seq (project row, tt) | 0 | 0: S from et_seq is 2826, the Python decimation of the same D trace (conv at tt) | logic in the transistor run |
| conv_tt, conv_p07, supply_current with et_seq (tt, +0.7 FS) | as above | 0.0496% FS (codes 1412 and -1414), 303 uA (conv at tt) | extracted Int1 |
| gain_trimmed | at most 0.05% FS | 0.0206% FS (tt, 30 samples); 0.0181% FS (ss_hot, 2 samples) (trim at tt and ss_hot) | model |
| gain_pretrim (printed) | none | 0.0195 to 0.0206% FS (tt, 30 samples); every die stays at code 16 | model |
| offset_chopped (ss_hot, 30 samples) | at most 50 uV | 2.19 uV (sample 12); 0.025 uV at least (offset at ss_hot) | model |
| offset_unchopped (printed, ss_hot) | none | 0.30 to 4.47 mV over 30 samples (offset at ss_hot) | model |
| int1_gain_error_samples (project row, ss_hot) now from the offset bench | at most 0.03% | 0.0073% (30 samples, offset at ss_hot) | extracted Int1 |
| noise | at most 40 uVrms | 9.80 uVrms (ff_hot), 9.21 at tt, an estimate (noise at 4 corners) | model |
| inl14 | at most 2 LSB | 1.22 LSB (tt); 0.97 to 1.22 over the 4 corners (inl at 4 corners) | model |
| inl15_stretch | at most 1 LSB | 2.44 LSB (tt), missed; quantisation alone gives 1.18 LSB14 (inl at 4 corners) | model |
| seq_bench, seq_bench_cases, seq_reset | 0; at least 20; 0 | 0 failures in 23 conversions, 0 unknown outputs (seq_bench) | logic, Icarus |
| seq_route, seq_setup_slow, seq_hold_slow, seq_setup_fast, seq_hold_fast | 0; at least 0 ns | 0 routing violations; setup slack 7.09 ns (slow) and 8.80 ns (fast), hold slack 1.21 ns (slow) and 0.22 ns (fast), 5% derate (seq_flow) | logic, OpenROAD on sky130hd |

The two drawn cells pass their own analog configurations (signoff/et_int1_ota.toml and
signoff/et_int1_sc.toml: DRC with the kit's KLayout deck and Magic, LVS, extraction), with a
block-alone row each: the op-amp's gain on a 10 uA bench bias (96.4 dB at tt, 91.8 dB at ff_hot)
and the trim array's effective unit (0.0521% at tt, 0.0534% at ss_cold, 0.0507% at ff_hot). A
planted layout slip (trim units left off the bridge node) is caught by LVS.

The conversion rows sit one chopped half-step (0.0496% FS) from the ideal modulator. The
charge-transfer bench reads the gain before trim 0.004% to 0.007% above unity, and the ideal
chopped code of +0.7 FS moves from 1412 to 1414 already at +0.01% of gain, so the unchopped
offset of about -0.1 mV tips one of the two halves. A gain error of +0.14% would be needed to
miss the row. The earlier +0.05% gain error, from et_vcm's divider drawing 4.58 uA through the
references' 50 Ohm, is gone with a divider of 0.38 uA.

The op-amp benches take their bias from et_bias, whose constant-gm current follows its resistor
and so runs 21% low at ss_cold and 34% high at ff_hot. At ff_hot Int1 then draws 314 uA (its
budget is 250 uA) and its gain is 85.9 dB, under the 86 dB design target but above the 80 dB
limit. The design notes give the reason the reference is kept.

The figures of the last four paragraphs come from the same CI run (the two cells' own
configurations, and int1_ac, transfer and conv of the main one), except two: the 4.58 uA, an
operating point of et_vcm alone at tt before its divider was changed, and the bias current's
spread over the corners (7.9 uA on IB1 at ss_cold and 13.4 uA at ff_hot against 10 uA), from the
entry "Bias current across corners" of the design notes.

## Cells

| cell | kind | what it holds |
|---|---|---|
| et_bias | xschem | beta-multiplier reference with cascoded mirrors and a start-up leg; sinks IB1 = 10 uA and IB2 = 5 uA |
| et_vcm | xschem | 18-unit res_high_po divider from REFP to REFN (0.38 uA) with MIM decoupling |
| et_chop | xschem | input polarity swap, LVT transmission gates |
| et_int1_ota | xschem, drawn | two-stage op-amp: LVT PMOS folded cascode, two-pair CT CMFB, common-source stage, SC CMFB, Miller compensation; common-centroid input pair with dummies and guard ring (layout/et_int1_ota.tcl, 76 x 145 um) |
| et_int1_sc | xschem, drawn | bottom-plate sampling, Cs 1 pF and Ci1 2 pF as 62.7 fF units in one common-centroid array, DAC switches, reset, bridged 5-bit trim array with its fixed 16 units interleaved with bit 4 (layout/et_int1_sc.tcl, 141 x 186 um) |
| et_int2_ota | xschem | single-stage LVT PMOS folded cascode with degenerated CT CMFB |
| et_int2_sc | xschem | Cs2 150 fF, Ci2 1 pF, switches, reset |
| et_adder | xschem | passive adder, 60 : 90 : 160 fF, reset every cycle |
| et_comp | xschem | PMOS-input StrongARM latch, buffered outputs, gated set-reset latch |
| et_clkgen | xschem | non-overlapping phases from kit standard cells and RC delays, DAC gating |
| et_seq | SystemVerilog | sequencer: power-up reset, START, OSR_SEL latched at START, RST and CHOP, second-order cascaded-integrator decimation, S = D(+) - D(-) (rtl/et_seq.sv; testbench tb/et_seq_tb.sv) |
| et_int1, et_int2, et_adc | SPICE | the integrators and the macro, with estimated wire loads (between the two drawn cells for et_int1) |

Macro ports (et_adc): VDDA VDDD VSS INP INN REFP REFN CLK RST CHOP TRIM0 to TRIM4 D.

## Use

Two commands do the set-up and the run:

    make          # netlists the schematics, draws Int1 and runs one chopped OSR-64 conversion of -0.5, 0 and +0.7 FS at tt, with et_seq in the loop
    make test     # what CI runs: builds from source, runs signoff on every configuration in signoff/, runs pytest

`python3 -m ellipse_tally.trim CODES` runs the trim procedure on a file of measured chopped
codes (one conversion a line: code, input in volts, S) and prints the gain error and the code to
program. `make datasheet` runs int1_ac and inl at tt and the trim bench at every corner into build/datasheet and draws the datasheet's plots in doc/figures (outside CI). `make layout` draws the two Int1 cells into build/layout, `make figures`
draws the committed layout pictures in doc/figures again from them, `make coefficients` checks
the loop coefficients with the ideal model, and `make crossings` runs each block's shortest bench
at the crossings of the specification's ranges (outside CI).

The project needs the SKY130 kit at `$PDK_ROOT`, ngspice (with its d_cosim code model for
Icarus), Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts at `$FLOW_HOME`, xschem,
Magic, Netgen, KLayout (with its Python module in `$PYTHON_EXE` for the pictures), Python 3 with
NumPy and pytest (matplotlib for `make datasheet`), and
`signoff`, the sign-off command installed on the design machines. `signoff run
signoff/ellipse_tally.toml` judges every row of the specification; only a run whose last line is
SIGNOFF PASS is signed off. Rows not met yet, and parts not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## Documents

The datasheet (doc/datasheet.rst) describes the macro's pins, timing, characteristics and trim
procedure. The folder doc also holds the design review (each failing case found in the plan and in the first
circuit, its fix and the run that covers it), the design notes (design failures met, with cause
and fix, and the recorded run times), the record of the crossings of the operating ranges, the
check of the loop coefficients with the ideal model, and the layout pictures.
