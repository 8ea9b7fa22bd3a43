Releases
========

A release is a git tag with a note here. It is cut only when ``signoff run --release`` passes on
every configuration of the release and signoff/pending holds no row, apart from a row that
analysis and three recorded attempts show to be out of reach.

Release 1 (not cut)
-------------------

Release 1 holds the layout primitives and the bias cell with its trim DAC:

.. list-table::
   :header-rows: 1

   * - configuration
     - cells
   * - signoff/primitives.toml
     - juro_npn_x4, juro_npn_x10, juro_mirror_npn_1x4, juro_mirror_hvp_1x1x1, juro_rppd_200,
       juro_rppd_300, juro_rppd_1k, juro_rppd_ladder, juro_cmim_100f, juro_cmim_200f, and the
       sub-cells juro_bias_ref, juro_bias_dac and juro_bias_loop
   * - signoff/bias.toml
     - juro_bias, assembled from its three sub-cells

The figures of release 1 come from two runs:

- ``signoff run signoff/primitives.toml --release --out build/signoff/primitives_release``, on the
  commit that adds this note, which ends in SIGNOFF PASS. Every cell is DRC clean on the kit's
  deck, LVS-matched and extracted, the sub-cells with wire resistance, and the value rows of the
  primitives and the ring fault pass.
- ``signoff run signoff/bias.toml --release --out build/signoff/bias_release``, on the extracted
  juro_bias, run again on the tree of the commit that gives the startup bench trtol=1, which ends
  in SIGNOFF PASS (11 min here). DRC, LVS, extraction, the LEF and the lock pass, all ten binding
  rows are met, both faults are caught, and the stretch row mirror_matching measures 5.45 %. The
  figures below are that run's; the run on the commit that adds this note gave the same figures
  to three digits, but left mirror_matching unmeasured.

.. list-table:: Bias rows of release 1, extracted cell, worst over five corners and three supplies
   :header-rows: 1

   * - row
     - limit
     - worst
   * - ic_hold
     - at most 5 %
     - 3.47 % (fast, 3.63 V)
   * - trim_range_down
     - at least 20 %
     - 38.0 % (fast, 3.63 V)
   * - trim_range_up
     - at least 20 %
     - 25.1 % (fast, 2.97 V)
   * - trim_step
     - at most 3 %
     - 2.77 % (slow, 2.97 V)
   * - trim_monotonic
     - 1 in each of 30 samples
     - 1 in all 30
   * - bias_overhead
     - at most 10 %
     - 8.57 % (hbt_slow_res_fast, 2.97 V)
   * - stress_vcb
     - at most 3.8 V
     - 1.467 V (slow, 3.63 V)
   * - stress_vce
     - at most 1.4 V
     - 1.345 V (hbt_slow_res_fast, 3.63 V)
   * - stress_lv
     - at most 1.32 V
     - 1.200 V
   * - startup
     - at most 2 %
     - 0.0007 % (fast, 3.63 V)
   * - mirror_matching (stretch)
     - at most 3 %
     - 5.45 % (mean 2.47 %, sigma 0.99 %), unmet

Both faults of the bias cell, mirror_halved and trim_bits_reversed, are planted in the laid-out
cell and caught by ic_hold and trim_monotonic. The bias cell note (Extracted cell against the
schematic) compares the extracted cell with the schematic at each corner.

What stands open
~~~~~~~~~~~~~~~~

- The startup bench's 10 ns ramp stopped with a time step too small at slow, 3.63 V in 6 of 11
  extractions of the same layout. It now runs with trtol=1 and converged in those 11 and in
  a twelfth (bias cell note, Start-up), but no check covers every extraction that Magic may give.
- The stretch row mirror_matching is unmet (5.45 % against 3 %, mostly the systematic error from
  the unequal VDS of the mirror's input and output). It gates nothing but stays in
  signoff/pending with a reason that starts with "tool:", because signoff only notes a stretch
  row.
- signoff/pending still holds the rows of releases 2 and 3 and later (unit core, its views and
  faults, driver4, quad_core, test_tile), so release 1 is not cut and no tag exists.
- The DAC trims the corners at typical mismatch only. A mismatch sample more than about 1 % off
  at the slow or fast corner would not reach the target (bias cell note, Monte Carlo).
