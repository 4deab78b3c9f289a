Loop coefficients
=================

The loop coefficients were checked with the ideal modulator of the measurement code over the
usable input range, -0.9 to +0.9 FS in 1801 steps, at OSR 64 and 256. The capacitor values are
read from the netlisted schematics with the kit's nominal MIM model (2 fF/um^2 on W and L each
grown by 0.15 um), which is the same place the simulated circuit takes them from. The figures below
were made by ``make coefficients`` (``python3 -m ellipse_tally.coefficients``) on the first-cut
schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan
     - Schematics
   * - c1, c2
     - 0.5000, 0.1500
     - 0.4987, 0.1498
   * - b0 : a1 : a2
     - 1 : 1.5000 : 2.6667
     - 1 : 1.4993 : 2.6614
   * - Loop gains k1, k2
     - 0.7500, 0.2000
     - 0.7476, 0.1988
   * - Largest v1, differential (bound 1.5 Vr c1)
     - 0.670 V (0.675 V)
     - 0.666 V (0.673 V)
   * - Largest v2, differential (bound 5 Vr c1 c2)
     - 0.338 V (0.337 V)
     - 0.336 V (0.336 V)
   * - OSR-64 code step
     - 0.0992% FS, 0.0496% FS chopped
     - the same
   * - Ideal chopped error at +0.7 FS, OSR 64
     - 0.0397% FS
     - 0.0397% FS
   * - Worst quantisation error, OSR 64
     - 11.4 LSB14
     - 11.4 LSB14
   * - Worst quantisation error, OSR 256
     - 0.72 LSB14, chopped 0.72 LSB14
     - the same
   * - Trim step s
     - 0.052%
     - 0.0521%

The states stay at their bounds, with v2 reaching the bound of the plan to within 1 mV at the edge
of the range, so the coefficients of the plan are confirmed. The quantisation error at OSR 256 is
0.72 LSB at 14 bits (LSB = FS / 2^13 = 110 uV), inside the 1.05 LSB that the INL budget gives it.
The chopped figure equals the plain one because the ideal modulator is symmetric, so its two
halves give mirrored codes; with a fixed offset after the chopper the halves decorrelate, which is
the option kept for INL margin.
