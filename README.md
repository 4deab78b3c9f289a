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

All figures come from the schematics (transistor level, kit models, junction areas and estimated
wire loads), from the `signoff run signoff/ellipse_tally.toml` of `make test` in a clean clone on
2026-12-22 (10 min 50 s on 8 cores), at the four corners of the specification (tt 1.8 V 27 C, ss_cold 1.62 V -10 C,
ss_hot 1.62 V 70 C, ff_hot 1.98 V 70 C). The worst corner is given. No block is drawn yet, so no
figure comes from an extracted layout, and the model rows wait for the model.

| row | limit | value | from |
|---|---|---|---|
| int1_gain | at least 80 dB | 85.8 dB (ff_hot); 96.4 dB at tt | schematic |
| int1_gain_stretch (tt) | at least 90 dB | 96.4 dB | schematic |
| int1_ugb | at least 12 MHz | 19.8 MHz (ss_cold) | schematic |
| int1_pm | at least 60 deg | 90.3 deg (ss_cold) | schematic |
| int1_cm1_pm | at least 45 deg | 96.9 deg (ss_cold) | schematic |
| int1_cm2_pm | at least 45 deg | 129.4 deg (ff_hot) | schematic |
| int2_pm | at least 60 deg | 75.8 deg (ff_hot) | schematic |
| int2_cm_pm | at least 45 deg | 92.1 deg (ss_cold) | schematic |
| bias_startup | at most 20 us | 0.0015 us (ss_cold) | schematic |
| conv_tt (-0.5, 0, +0.7 FS) | at most 0.1% FS | 0.0992% FS (-0.5 and +0.7 FS), 0 at 0 FS | schematic |
| conv_p07 | at most 0.1% FS | 0.0992% FS at every corner | schematic |
| supply_current (tt) | at most 500 uA | 303 uA (237 uA at ss_cold, 410 uA at ff_hot, printed only) | schematic |
| sw_ron (project row) | at most 10 kOhm | 7.3 kOhm (ss_cold) | schematic |
| reset_cm (project row) | at most 50 mV | 11.8 mV (ss_cold) | schematic |
| model_match, gain_trimmed, gain_pretrim, trim_low, trim_high, trim_step_max, trim_step_min, offset_chopped, offset_unchopped, noise, inl14, inl15_stretch | see the specification | not built yet | model |
| seq_bench, seq_bench_cases, seq_reset, seq_route, seq_setup_slow, seq_hold_slow, seq_setup_fast, seq_hold_fast | see the specification | not built yet | logic |

The two conversion rows sit exactly two chopped half-steps (2 x 0.0496% FS) from the ideal
modulator: the transistor codes are 1414 and -1414 at +0.7 FS where the ideal modulator gives 1412
and -1412, a difference in the last two decisions, whose weights are 1 and 0. That is the
quantisation floor the limit allows for, not an analog error.

The op-amp benches take their bias from et_bias, whose current follows its resistor and so runs
21% low at ss_cold and 34% high at ff_hot. At ff_hot Int1 then draws 312 uA (its budget is 250 uA)
and its gain falls to 85.8 dB, under the 86 dB design target but above the 80 dB limit.

## Cells

| cell | kind | what it holds |
|---|---|---|
| et_bias | xschem | beta-multiplier reference with cascoded mirrors and a start-up leg; sinks IB1 = 10 uA and IB2 = 5 uA |
| et_vcm | xschem | 18-unit res_high_po divider from REFP to REFN with MIM decoupling |
| et_chop | xschem | input polarity swap, LVT transmission gates |
| et_int1_ota | xschem | two-stage op-amp: LVT PMOS folded cascode, two-pair CT CMFB, common-source stage, SC CMFB, Miller compensation |
| et_int1_sc | xschem | bottom-plate sampling, Cs 1 pF, Ci1 2 pF, DAC switches, reset, bridged 5-bit trim array |
| et_int2_ota | xschem | single-stage LVT PMOS folded cascode with degenerated CT CMFB |
| et_int2_sc | xschem | Cs2 150 fF, Ci2 1 pF, switches, reset |
| et_adder | xschem | passive adder, 60 : 90 : 160 fF, reset every cycle |
| et_comp | xschem | PMOS-input StrongARM latch with a gated set-reset latch |
| et_clkgen | xschem | non-overlapping phases from kit standard cells and RC delays, DAC gating |
| et_int1, et_int2, et_adc | SPICE | the integrators and the macro, with estimated wire loads |

Macro ports (et_adc): VDDA VDDD VSS INP INN REFP REFN CLK RST CHOP TRIM0 to TRIM4 D.

## Use

Two commands do the set-up and the run:

    make          # netlists the schematics and runs one chopped OSR-64 conversion of -0.5, 0 and +0.7 FS at tt
    make test     # what CI runs: builds from source, runs signoff on every configuration in signoff/, runs pytest

`make coefficients` checks the loop coefficients with the ideal model.

The project needs the SKY130 kit at `$PDK_ROOT`, ngspice, xschem, Python 3 with NumPy and pytest,
and `signoff`, the sign-off command installed on the design machines. `signoff run
signoff/ellipse_tally.toml` judges every row of the specification; only a run whose last line is
SIGNOFF PASS is signed off. Rows not met yet, and parts not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## Documents

The folder doc holds the design review (each failing case found in the plan, its fix and the run
that covers it), the design notes (design failures met, with cause and fix, and the recorded run
times) and the check of the loop coefficients with the ideal model.
