# ellipse-tally

ellipse-tally is a hard macro for a wearable health chip: a fully differential, switched-capacitor,
second-order incremental feed-forward delta-sigma ADC on SKY130 at 1.8 V (1.62 to 1.98 V, -10 to
70 C). It converts battery and skin-temperature bridge voltages. Each result is two conversions
with the input polarity swapped (system chopping), so offset and charge injection cancel. A 5-bit
capacitor trim sets the gain after production test. The OSR is 64, 256 or 512. Between
conversions the macro sleeps (PD), and the sequencer wakes it through a fixed WAKE count.

## Block diagram

```
 INP,INN --5k--> et_chop --u--> et_int1 (Int1: op-amp + Cs 1 pF, Ci1 2 pF, DAC, trim) --v1--> et_int2 --v2--+
                   ^              ^ REFP, REFN, TRIM[4:0]                                                  |
                  CHOP            |                                                                        |
                 u, v1, v2 ------------------------> et_adder (b0 u + a1 v1 + a2 v2) --y--> et_comp --D----+
                                                                                                            |
 CLK, RST, PD --> et_clkgen: P1, P1D, P2, P2D, P2DP = P2D.D, P2DN = P2D.!D, LATCH, PDI <-----------------------+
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
kit models, junction areas and estimated wire loads). The model's figures come from the model fed
by the transistor benches of the same corner and sample. Every figure comes from the `signoff
run` of each configuration in `.ci/run` on a clean clone of commit 869e0f7 on 2026-12-24, with an
empty HOME (the spec tables that it leaves in build/signoff/NAME/spec/table.md), at the four
corners of the specification (tt 1.8 V 27 C, ss_cold 1.62 V -10 C, ss_hot 1.62 V 70 C, ff_hot
1.98 V 70 C) and, where a row asks for it, 30 mismatch samples. The worst value is given. That
run ended in SIGNOFF PASS for the two drawn cells and SIGNOFF OPEN for the macro, whose one
failing row, model_match_uv, is listed in signoff/pending; 341 pytest tests passed, in 20 min 17 s
on 8 cores and 146 core-minutes of user time (8775 s). The clean-clone CI runs of commits 8c70f51
(documents only) and 7040703 (the trim bench's two conditions in one ngspice run, one OpenBLAS
thread a process) gave the same spec table to the digit in 153 and 128 core-minutes; the design
notes give the run times. CI runs every row again on each landing.

| row | limit | value | from |
|---|---|---|---|
| int1_gain | at least 80 dB | 85.9 dB (ff_hot); 96.4 dB at tt | extracted |
| int1_gain_stretch (tt) | at least 90 dB | 96.4 dB | extracted |
| int1_ugb | at least 12 MHz | 17.4 MHz (ss_cold) | extracted |
| int1_pm | at least 60 deg | 83.3 deg (ff_hot) | extracted |
| int1_cm1_pm | at least 45 deg | 97.1 deg (ff_hot) | extracted |
| int1_cm2_pm | at least 45 deg | 127.5 deg (ff_hot) | extracted |
| int2_pm | at least 60 deg | 75.8 deg (ff_hot) | schematic |
| int2_cm_pm | at least 45 deg | 92.1 deg (ss_cold) | schematic |
| bias_startup | at most 20 us | 0 us at every corner (within 5% before the supply settles) | schematic |
| conv_tt (-0.5, 0, +0.7 FS) | at most 0.1% FS | 0.0496% FS at +0.7 FS, 0 at -0.5 and 0 FS | extracted Int1 |
| conv_p07 | at most 0.1% FS | 0.0992% FS (ss_cold, codes 1414 and -1414); 0.0496% FS at the other corners | extracted Int1 |
| supply_current (tt) | at most 500 uA | 303 uA (235 uA at ss_cold, 412 uA at ff_hot, printed only) | extracted Int1 |
| model_match | at most 0.1% FS | 0.0496% FS (tt and ss_hot: the model's word is 2828, the transistors' 2826); 0 at ss_cold and ff_hot | model against extracted Int1 |
| model_match_uv (project row) | at most 15 uV | 18.2 uV (ss_cold), unmet and pending; 12.7 at ff_hot, 6.3 at ss_hot, 0.8 at tt, with the ideal modulator 17.5, 49.1, 23.3 and 35.1 uV away | model against extracted Int1 |
| conv_seq (project row) | 0 | 0 at every corner | logic in the transistor run |
| gain_trimmed | at most 0.05% FS | 0.0095% FS (ff_hot, sample 5) | model |
| gain_pretrim (printed) | none | 0.0065% to 0.0095% FS; every die keeps code 16 | model |
| trim_span (project row) | at most 0.05% FS | 0.0282% FS (ff_hot, sample 2) over reference errors of -0.75, -0.4, +0.4 and +0.75% | model |
| trim_low | at most -0.775% | -0.804% (ff_hot) | model of the extracted array |
| trim_high | at least +0.725% | +0.766% (ff_hot) | model of the extracted array |
| trim_step_max | at most 0.06% | 0.0555% (ss_cold) | model of the extracted array |
| trim_step_min | at least 0.04% | 0.0492% (ff_hot) | model of the extracted array |
| int1_gain_error (project row) | at most 0.03% | 0.0085% (ff_hot) | extracted Int1 |
| int1_gain_error_samples (project row, static bench, 4 corners) | at most 0.03% | 0.0095% (ff_hot, sample 5) | extracted Int1 |
| offset_chopped (ss_hot) | at most 50 uV | 1.77 uV (sample 28) | model |
| offset_chopped_corners (project row, nominal die) | at most 50 uV | 0.57 uV (ss_cold) | model |
| offset_unchopped (printed, ss_hot) | none | 0.16 to 6.9 mV over 30 samples | model |
| int1_offset (printed, ss_hot) | none | 0.072 to 6.8 mV over 30 samples | extracted Int1 |
| chop_residual (printed, ss_hot) | none | 0.007 to 1.77 uV over 30 samples | extracted Int1 |
| noise | at most 40 uVrms | 10.2 uVrms (ff_hot), an estimate | model |
| inl14 | at most 2 LSB | 1.38 LSB (ff_hot); 1.17 at least | model |
| inl15_stretch | at most 1 LSB | 2.76 LSB (ff_hot), missed | model |
| inl15_osr512 (project row) | at most 1 LSB | 0.758 LSB (ff_hot); 0.645 at least | model |
| noise_osr512 (project row, printed) | at most 40 uVrms | 7.90 uVrms (ff_hot), an estimate | model |
| bias_dead_start (project row) | at most 20 us | 5.89 us (ss_cold) | schematic |
| ota_start (project row) | at most 20 us | 0.80 us (ss_cold) | extracted Int1 |
| comp_errors (project row) | 0 | 0 at every corner | extracted Int1 |
| comp_margin (project row) | at least 0 ns | 2.48 ns (ff_hot) | extracted Int1 |
| sw_ron (project row) | at most 10 kOhm | 7.3 kOhm (ss_cold) | extracted Int1 |
| reset_cm (project row) | at most 50 mV | 22.8 mV (ss_cold) | extracted Int1 |
| wake_us (project row) | at most 25 us | 20.0 us (ss_hot); 19.2 us at tt | extracted Int1 |
| pd_current (project row) | at most 1 uA | 0.51 uA (ff_hot); 0.39 uA at tt | extracted Int1 |
| pd_current_goal (project row, stretch) | at most 0.2 uA | 0.34 to 0.51 uA, missed | extracted Int1 |
| energy of one chopped OSR-256 conversion from sleep, wake included (printed) | none | 453 nJ (ff_hot); 303 nJ at tt | extracted Int1 |
| mean current at one chopped OSR-256 conversion a second (printed) | none | 0.78 uA (ff_hot); 0.56 uA at tt | extracted Int1 |
| seq_bench, seq_bench_cases, seq_reset | 0; at least 20; 0 | 0 failures in 71 cases, 0 unknown outputs | logic, Icarus |
| seq_route, seq_setup_slow, seq_hold_slow, seq_setup_fast, seq_hold_fast | 0; at least 0 ns | 0 routing violations; setup slack 6.59 ns (ss_n40C_1v60) and 8.79 ns (fast), hold slack 1.17 ns and 0.21 ns, 5% derate | logic, OpenROAD on sky130hd |
| seq_leakage (project row, stretch) | at most 1000 nA | 4046 nA with the fast library at 100 C, missed; 3.5 nA at -40 C | logic, OpenROAD |

The two drawn cells pass their own analog configurations (signoff/et_int1_ota.toml and
signoff/et_int1_sc.toml: DRC with the kit's KLayout deck and Magic, LVS, extraction), with a
block-alone row each: the op-amp's gain on a 10 uA bench bias (96.4 dB at tt, 91.8 dB at ff_hot)
and the trim array's effective unit (0.0508% at ff_hot to 0.0534% at ss_cold). A planted layout
slip (trim units left off the bridge node) is caught by LVS, a chopper slip by
offset_chopped_corners, a chopper gate on the wrong select line by sw_ron, a sequencer that
counts the held-over decision by seq_bench, and a bias whose start-up leg is not re-armed in
power-down by wake_us.

The conversion rows sit one or two chopped half-steps (0.0496% FS each) from the ideal modulator.
The gain before trim is 0.007% to 0.009% above unity, and the ideal chopped code of +0.7 FS moves
from 1412 to 1414 already at +0.01% of gain, so a few microvolts of offset decide the halves'
codes. At ss_cold both halves read 1414, two half-steps, within the 0.1% FS limit. A gain error
of +0.14% would be needed to reach a third half-step.

Each conversion starts from sleep: et_seq holds PD high after power-up, wakes the macro through
its 32-cycle WAKE state at START and puts it back to sleep at DONE, and the host stops CLK. The
conversion bench reads the energy delivered at VDDA, VDDD, REFP and REFN from the fall of PD to
DONE and the current asleep 50 us after DONE.

model_match_uv holds the transistors' unquantised chopped result (Int2's residue of each half
added back) against the model's, and the ideal modulator's distance is printed beside it. At
ss_cold the model's result lies 18.2 uV above the transistors', over the 15 uV limit. The same
conversion at reltol 1e-5 moved the transistors' result by 1.3 uV, so the distance lies in the
model's gain, which the charge-transfer bench gives to about 0.002% (13 uV at +0.7 FS); the
design notes record the attempts.

The op-amp benches take their bias from et_bias, whose constant-gm current follows its resistor
and so runs 21% low at ss_cold and 34% high at ff_hot. At ff_hot Int1's gain is then 85.9 dB,
under the 86 dB design target but above the 80 dB limit. The design notes give the reason the
reference is kept.

## Cells

| cell | kind | what it holds |
|---|---|---|
| et_bias | xschem | beta-multiplier reference with cascoded mirrors and a start-up leg; sinks IB1 = 10 uA and IB2 = 5 uA; in PD its lines go to their rails and the start-up leg is held re-armed |
| et_vcm | xschem | 18-unit res_high_po divider from REFP to REFN (0.38 uA, kept on in PD) with MIM decoupling |
| et_chop | xschem | input polarity swap, LVT transmission gates, all open in PD |
| et_int1_ota | xschem, drawn | two-stage op-amp: LVT PMOS folded cascode, two-pair CT CMFB, common-source stage, SC CMFB, Miller compensation; common-centroid input pair with dummies and guard ring and its reset switch centred between the output trunks, PD clamps on g2p, g2n and ctl (layout/et_int1_ota.tcl, 76 x 155 um) |
| et_int1_sc | xschem, drawn | bottom-plate sampling, Cs 1 pF and Ci1 2 pF as 62.7 fF units in one common-centroid array, DAC switches, reset, bridged 5-bit trim array with its fixed 16 units interleaved with bit 4, clocks brought in at the bottom edge in two groups placed alike about the centre (layout/et_int1_sc.tcl) |
| et_int2_ota | xschem | single-stage LVT PMOS folded cascode with degenerated CT CMFB; VBN clamped in PD |
| et_int2_sc | xschem | Cs2 150 fF, Ci2 1 pF, switches, reset |
| et_adder | xschem | passive adder, 60 : 90 : 160 fF, reset every cycle |
| et_comp | xschem | PMOS-input StrongARM latch, buffered outputs, gated set-reset latch |
| et_clkgen | xschem | non-overlapping phases from kit standard cells and RC delays, DAC gating; buffers PD and holds every phase low with the integrators in reset while asleep |
| et_seq | SystemVerilog | sequencer: PD with a 32-cycle WAKE and AWAKE, START, OSR_SEL[1:0] latched at START (11 refused with ERR), RST and CHOP, second-order cascaded-integrator decimation, 19-bit S = D(+) - D(-) (rtl/et_seq.sv; testbench tb/et_seq_tb.sv) |
| et_int1, et_int1_wires, et_int2, et_adc | SPICE | the integrators and the macro, with estimated wire loads (for et_int1 in et_int1_wires, between and beyond the two drawn cells) |

Macro ports (et_adc): VDDA VDDD VSS INP INN REFP REFN CLK RST PD CHOP TRIM0 to TRIM4 D.

## Use

Two commands do the set-up and the run:

    make          # netlists the schematics, draws Int1 and runs one chopped OSR-64 conversion of -0.5, 0 and +0.7 FS at tt, with et_seq in the loop
    make test     # what CI runs: builds from source, runs signoff on every configuration in signoff/, runs pytest

`python3 -m ellipse_tally.trim CODES` runs the trim procedure on a file of measured chopped
codes at trim codes 16 and 0 (one conversion a line: code, input in volts, S) and prints the gain
error, the die's own trim step and the code to program. `make datasheet` runs int1_ac and inl at tt and the trim bench at every corner into build/datasheet and draws the datasheet's plots in doc/figures (outside CI); `python3 doc/plots.py --int1-ac R --inl R --trim R` draws them from a run folder R that holds those benches, such as build/signoff/ellipse_tally after `make test`. `make layout` draws the two Int1 cells into build/layout, `make figures`
draws the committed layout pictures in doc/figures again from them, `make coupling` prints each
differential pair's extracted coupling to the clocks in the two drawn cells, `make coefficients`
checks the loop coefficients with the ideal model, `make stretch` runs the three attempts at the
15-bit stretch row in the model (about 15 minutes, outside CI), and `make crossings` runs each block's shortest bench
at the crossings of the specification's ranges (outside CI).

The project needs the SKY130 kit at `$PDK_ROOT`, ngspice (with its d_cosim code model for
Icarus), Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts at `$FLOW_HOME`, xschem,
Magic, Netgen, KLayout (with its Python module in `$PYTHON_EXE` for the pictures), gcc (for the
model's staircase search in C), Python 3 with NumPy and pytest (matplotlib for `make datasheet`), and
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
