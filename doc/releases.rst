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
     - judged by
   * - signoff/primitives.toml
     - juro_npn_x4, juro_npn_x10, juro_mirror_npn_1x4, juro_mirror_hvp_1x1x1, juro_rppd_200,
       juro_rppd_300, juro_rppd_1k, juro_rppd_ladder, juro_cmim_100f, juro_cmim_200f, and the
       sub-cells juro_bias_ref, juro_bias_dac and juro_bias_loop
     - ``signoff run signoff/primitives.toml``: DRC on the kit's deck, LVS, extraction (the
       sub-cells with wire resistance), LEF, the value rows and the fault ring_removed
   * - signoff/bias.toml
     - juro_bias, assembled from its three sub-cells
     - ``signoff run signoff/bias.toml``: DRC, LVS, extraction with wire resistance, LEF, every
       row of the specification on the extracted cell, the rows of our own for the trim in
       mismatch, NPN13G2_ICMAX and the ceiling, and the faults mirror_halved and
       trim_bits_reversed

The figures of each row are in the bias cell note, which names the run that made them.

What stands open
~~~~~~~~~~~~~~~~

- The stretch row mirror_matching is unmet. It gates nothing, but it stays in signoff/pending with
  a reason that starts with "tool:", because signoff only notes a stretch row. The bias cell note
  (Faults and special cases) says why the mirror's systematic error stays.
- The mirror into node A leaves saturation at 125 °C at the code that a die three sigma weak
  needs at slow, 2.97 V. The requirement stands in signoff/pending (todo:bias:mirror_saturation)
  with its figure from the ceiling bench, and the bias cell note (Reference path and its ceiling)
  gives the analysis and the three changes that were tried.
- signoff/pending still holds the rows of releases 2 and 3 and later (unit core, its views and
  faults, driver4, quad_core, test_tile), so release 1 is not cut and no tag exists.
