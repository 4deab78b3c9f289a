Crossings of the operating ranges
=================================

The specification's ranges are 1.62 to 1.98 V and -10 to 70 C, with every process and passive
corner. The four locked corners (tt at 1.8 V and 27 C, ss at 1.62 V and -10 C with high passives,
ss at 1.62 V and 70 C with high passives, ff at 1.98 V and 70 C with low passives) leave out the
crossings below. Each block's shortest bench is run once at each of them from
``crossings/crossings.toml``, a configuration of its own that CI does not run (``make crossings``).
Its rows repeat the specification's limits and the project's own rows for those benches.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 16 8 7 7 12 50

   * - Corner
     - Process
     - Supply
     - Temp.
     - Passives
     - Why
   * - ff_lv_hot
     - ff
     - 1.62 V
     - 70 C
     - low
     - Fast and hot at the low supply. The low passives of ff_hot are kept because the bias
       current follows the res_high_po resistor, so this is the most bias current against the
       least headroom.
   * - ff_rchigh_hot
     - ff
     - 1.98 V
     - 70 C
     - high
     - Fast transistors against high passives: the least bias current and the most capacitive
       load with the leakiest devices. Leakage and the start-up leg's off current peak hot and at
       the high supply, and the low supply would only relax the headroom of a low-current corner.
   * - ss_rclow_cold
     - ss
     - 1.62 V
     - -10 C
     - low
     - Slow transistors against low passives: the most bias current through the highest
       thresholds, cold and at the low supply where headroom is least. This is also the slow and
       cold case with passives low, so no separate corner is run for it. The same crossing at 70 C
       lowers the thresholds and is judged no worse.
   * - sf_lv_hot
     - sf
     - 1.62 V
     - 70 C
     - typical
     - Skewed transistors for the transmission gates (one device of each pair weak) and for the
       PMOS-input comparator with its NMOS latch.
   * - fs_lv_hot
     - fs
     - 1.62 V
     - 70 C
     - typical
     - The opposite skew.

The benches are bias_start (ramps, dead start, line), ota_start, int1_ac, int2_ac, sw_ron,
reset_cm and comp, as in the main configuration. The trim array is purely capacitive, so it is
not run here: the kit's MIM model has no temperature or voltage coefficient, and its cap corners
are covered by ss_cold and ff_hot in the trim rows.

Results
-------

Every row was met at every crossing. The figures come from the schematics (no layout extracted),
from ``signoff run crossings/crossings.toml -j 2`` on 2026-12-23, which ended in SIGNOFF PASS
(14 of 14 rows met, 15 min on two cores). Printed figures that no row judges are taken from the
same runs' logs.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 12 12 12 12

   * - Figure (bench)
     - Limit
     - ff_lv_hot
     - ff_rchigh_hot
     - ss_rclow_cold
     - sf_lv_hot
     - fs_lv_hot
   * - Bias start-up on 1 us and 1 ms ramps, us (bias_start)
     - at most 20
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bias start-up from the dead state, us (bias_start)
     - at most 20
     - 0.40
     - 4.13
     - 2.17
     - 0.08
     - 0.09
   * - IB1, uA (bias_start, printed; 10 uA at tt)
     -
     - 13.38
     - 8.27
     - 12.84
     - 10.96
     - 11.02
   * - Line regulation 1.98 to 1.62 V, % (bias_start, printed)
     -
     - 0.16
     - 0.22
     - 0.24
     - 0.18
     - 0.12
   * - Op-amp bias lines from the dead state, us (ota_start)
     - at most 20
     - 0.51
     - 0.76
     - 0.54
     - 0.60
     - 0.60
   * - Int1 gain, dB (int1_ac)
     - at least 80
     - 85.7
     - 93.6
     - 97.8
     - 89.9
     - 90.5
   * - Int1 unity-gain bandwidth, MHz (int1_ac)
     - at least 12
     - 33.6
     - 17.3
     - 41.3
     - 27.5
     - 23.9
   * - Int1 phase margin, deg (int1_ac)
     - at least 60
     - 91.9
     - 88.5
     - 93.4
     - 93.9
     - 89.8
   * - Int1 first-stage CM loop phase margin, deg (int1_ac)
     - at least 45
     - 96.8
     - 97.0
     - 96.4
     - 97.2
     - 96.7
   * - Int1 second-stage CM loop phase margin, deg (int1_ac)
     - at least 45
     - 129.4
     - 130.7
     - 128.9
     - 130.7
     - 130.4
   * - Int1 supply current, uA (int1_ac, printed; budget 250)
     -
     - 310
     - 190
     - 296
     - 258
     - 251
   * - Int1 output common mode, static copy, V (int1_ac, printed; VCMO 0.9)
     -
     - 0.904
     - 0.938
     - 0.896
     - 0.914
     - 0.915
   * - Int2 phase margin, deg (int2_ac)
     - at least 60
     - 75.9
     - 78.9
     - 76.4
     - 78.1
     - 77.3
   * - Int2 CM loop phase margin, deg (int2_ac)
     - at least 45
     - 93.7
     - 91.8
     - 93.7
     - 92.4
     - 93.4
   * - Int2 gain, dB (int2_ac, printed)
     -
     - 72.0
     - 72.7
     - 73.8
     - 72.8
     - 72.0
   * - Largest signal-switch on-resistance, kOhm (sw_ron)
     - at most 10
     - 2.34
     - 1.52
     - 7.33
     - 3.40
     - 2.99
   * - Summing-node CM against VCMI after reset, mV (reset_cm)
     - at most 50
     - 12.4
     - 31.4
     - 16.4
     - 15.0
     - 14.3
   * - Int1 output CM against VCMO at release, mV (reset_cm, printed)
     -
     - 31.0
     - 49.3
     - 38.2
     - 31.2
     - 27.9
   * - Comparator wrong decisions at 0.1 mV (comp)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Comparator margin to the window's close, ns (comp)
     - at least 0
     - 2.43
     - 4.51
     - 1.68
     - 2.77
     - 4.12

Findings
--------

ff_lv_hot repeats what ff_hot shows at 1.98 V: et_bias delivers 34% more than its nominal
current, Int1 draws 310 uA against its 250 uA budget and its gain is 85.7 dB, under the 86 dB
design target but above the 80 dB limit. The supply has almost no effect on either figure, so the
cause is the bias current and not the headroom.

ff_rchigh_hot is the low-current crossing. IB1 falls to 8.3 uA, which gives the lowest Int1
unity-gain bandwidth (17.3 MHz against a 15 MHz target), the slowest dead start of the bias cell
(4.1 us) and the largest common-mode offsets: the held SC CMFB puts Int1's static output 38 mV
above VCMO, Int1's output sits 49 mV off VCMO at the release of reset, and Int2's summing node
ends 31 mV below VCMI. The output common-mode error follows the SC CMFB's replica reference,
which tracks less well at low current in fast transistors. Each figure is inside its limit.

ss_rclow_cold leaves the comparator the least time, 1.68 ns from its decision to the close of
the LATCH window, and gives the switches' largest on-resistance, 7.3 kOhm, the same as ss_cold,
because the passives do not enter it.

A first comp run at the crossings, made while the comparator's latch was still unbuffered, failed
at ff_lv_hot, ff_rchigh_hot and sf_lv_hot with 18 wrong readings of 24: the comparator decided
against its previous decision whatever the sign of the 0.1 mV input (ss_rclow_cold passed, and
the fs_lv_hot result was not kept). That is the memory of the last decision described in the
design notes. The figures above are from the buffered comparator.

These runs predate the drawn Int1 core: every crossing above ran on the schematics, and the
crossings have not been run again on the extracted netlists.
