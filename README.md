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

RESULTS_TABLE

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

- `doc/design_review.rst`: the failing cases of the plan's review, the fixes and the runs that cover them.
- `doc/design_notes.rst`: design failures met, with cause and fix, and the recorded run times.
- `doc/coefficients.rst`: the loop coefficients checked with the ideal model.
