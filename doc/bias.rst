Bias cell
=========

juro_bias sets the collector current of the core's common-emitter device Q1 and holds it over
corners, supply and temperature. It also makes VBB, the base voltage of the common-base device
Q2. This note covers the first part of the cell: the three-HBT loop, the reference with its
start-up, the VBB generator and the path into node A. The trim DAC is held by a fixed rppd
segment of its centre value, and the ports TRIM[5:0] and VDD12 are reserved for it. The cell is
judged on the schematic for now (``layout = ""`` in signoff/bias.toml).

Every figure below comes from one of two runs on the schematic, made on the commit that adds this
note:

- the sign-off run, ``signoff run signoff/bias.toml`` (benches dc, hold and startup, five corners,
  2.97, 3.3 and 3.63 V), called *the sign-off run* below;
- the span study, ``signoff sim signoff/bias.toml span --schematic --at vdd=2.97,3.3,3.63``,
  called *the span run* below.

Circuit
-------

The loop follows the linear-bias circuit of the Doherty slides (circuit implementation, stacked
DA/PA stages). The reference current I_REF flows through the 1 kΩ into node A, which carries the
diode stack QB2 and QB3 and the 200 fF bypass. QB1 follows node A and drives Q1's base through
RB = 300 Ω. QB1's collector sits on VBB (about 2.0 V), so its VCE stays near 1.1 V instead of
following VCC. All loop devices are npn13G2 with one 0.07 × 0.9 µm² emitter.

The loop makes VBE(QB2) + VBE(QB3) = VBE(QB1) + VBE(Q1), and QB1 carries only Q1's base current,
so I_C grows with beta and I_REF stays near 2 % of I_C.

.. list-table:: Blocks of juro_bias
   :header-rows: 1
   :widths: 20 50 30

   * - block
     - devices
     - purpose
   * - PTAT core
     - QA (1 emitter) and QB (8 emitters), R_PTAT = 2.70 kΩ, hv PMOS mirror pmir (pattern
       EDDCBAABCDDE), hv NMOS cascode mnc on QB
     - I_PTAT = ΔVBE / R_PTAT, 20.6 µA at 27 °C
   * - cascode bias
     - one mirror unit of I_PTAT into two diodes (qc1, qc2) and 20 kΩ
     - VCAS, about 1.9 V, for the gates of the two cascodes; it carries no load
   * - start-up
     - msu pulls the mirror gate low while its gate is held up by the weak hv PMOS mpu; mk shorts
       that gate once the kill branch (two mirror units into 80 kΩ) carries current
     - leaves the zero-current state, then draws under 1 µA
   * - VBB generator
     - ten hv PMOS units (mpv, 10 × I_PTAT) into the diode QD over the VBE multiplier QM
       (12 kΩ / 30 kΩ) and 300 Ω
     - VBB = VBE + 1.4 VBE + 53 mV, about 1.98 V; it sinks Q2's reverse base current
   * - CTAT branch
     - hv NMOS follower mct from the multiplier node into R_CTAT = 33.2 kΩ, mirrored by pctat
     - 7.3 µA at 27 °C, summed with I_PTAT at the DAC input
   * - DAC (centre segment)
     - QDI with 15 kΩ and QDO (3 emitters) with R_DAC = 6.76 kΩ, hv NMOS cascode mnd
     - I_DAC = 64 µA; part 2 replaces R_DAC with switched rppd segments
   * - mirror into node A
     - hv PMOS pna, pattern BBBBBAABBBBB (1:5), then the 1 kΩ
     - I_REF = 5 × I_DAC, 319 µA
   * - loop
     - QB1, QB2, QB3, RB, the 200 fF cap_cmim at node A
     - drives Q1

Every npn13G2 whose collector would otherwise sit near VCC has an hv NMOS cascode with its gate
on VCAS (QB in the core, QDO in the DAC), so no npn13G2 in the cell sees more than 1.19 V from
collector to emitter. The cascode gates are not on VBB, because Q2's base current loads VBB, and
a cascode gate there closed a positive loop through the PTAT core: a 70 µA load pulled VBB down
by 370 mV in an earlier version (span bench, typ).

Operating point
---------------

At the typical corner, 3.3 V and 27 °C (a separate run of benches/bias/dc.sp through ``juro.spice.run``):

.. list-table::
   :header-rows: 1

   * - node
     - voltage
   * - VBB
     - 1.984 V
   * - VCAS
     - 1.904 V
   * - node A
     - 1.655 V
   * - Q1 base
     - 0.892 V
   * - PTAT core, QA base (X)
     - 0.746 V
   * - QB collector
     - 0.785 V
   * - DAC output collector / emitter
     - 0.952 V / 0.426 V
   * - multiplier node VM
     - 1.177 V
   * - start-up gate SG / kill node KK
     - 0.003 V / 3.00 V

Q1 carries 14.46 mA at VCE 1.2 V with a base current of 28 µA (beta 515). In the core,
VCE1 = VBB − VBE(Q2) is about 1.09 V at this point.

Loop transfer
-------------

The span run feeds a copy of the loop (kit QB1 to QB3, RB and a ten-emitter Q1 at VCE 1.2 V,
QB1's collector on the cell's VBB) from an ideal current at 27 °C. Q1's collector current in mA,
at 3.3 V:

.. list-table::
   :header-rows: 1

   * - corner
     - 150 µA
     - 200 µA
     - 300 µA
     - 400 µA
     - 500 µA
     - exponent at 200 µA
     - at the centre code
     - at 500 µA
   * - typ
     - 8.72
     - 10.63
     - 13.89
     - 16.67
     - 19.15
     - 0.676
     - 0.640
     - 0.614
   * - slow
     - 6.73
     - 8.26
     - 10.87
     - 13.12
     - 15.14
     - 0.695
     - 0.668
     - 0.636
   * - fast
     - 11.62
     - 14.11
     - 18.32
     - 21.88
     - 25.01
     - 0.662
     - 0.614
     - 0.594
   * - hbt_fast_res_slow
     - 11.54
     - 14.00
     - 18.12
     - 21.60
     - 24.64
     - 0.656
     - 0.625
     - 0.585
   * - hbt_slow_res_fast
     - 6.81
     - 8.36
     - 11.05
     - 13.37
     - 15.46
     - 0.702
     - 0.661
     - 0.646

The local exponent d ln I_C / d ln I_REF falls from 0.70 to 0.58 as the current rises, as
finding 2 of the design review expected, so every trim figure is sized on I_C. The loop has no
supply in it, and the three supplies give the same currents to four digits.

Drift at fixed I_REF
--------------------

With I_REF held at the cell's centre value, the loop alone drifts by the amounts below (span run,
Q1 at VCE 1.2 V):

.. list-table::
   :header-rows: 1

   * - corner
     - −40 °C, 2.97 V
     - 125 °C, 2.97 V
     - −40 °C, 3.63 V
     - 125 °C, 3.63 V
   * - typ
     - +10.6 %
     - −10.6 %
     - +10.6 %
     - −10.6 %
   * - slow
     - +12.7 %
     - −12.3 %
     - +12.7 %
     - −12.3 %
   * - fast
     - +9.9 %
     - −9.7 %
     - +9.9 %
     - −9.7 %
   * - hbt_fast_res_slow
     - +11.3 %
     - −10.8 %
     - +11.2 %
     - −10.8 %
   * - hbt_slow_res_fast
     - +11.4 %
     - −11.4 %
     - +11.4 %
     - −11.3 %

Because VCE1 is held, the drift is the same at both supplies within 0.05 %, as finding 4 of the
design review predicted, so one reference slope serves every supply.

Reference slope
---------------

To cancel that drift, I_REF must fall by about 15 % at −40 °C and rise by about 19 % at 125 °C
(from the drift above and an exponent of 0.65). A pure ΔVBE / R current does −21 % and +31 %,
because of its 1/T shape and the rppd temperature coefficient, and so over-corrects at the hot
end. The reference therefore adds a CTAT current, and I_PTAT makes 74 % of the sum at 27 °C
(20.6 µA and 7.3 µA). The share was set by simulating the whole cell over the corners, not by a
formula. The voltages across the two resistors (benches/bias/hold.sp at typ and 3.3 V, a separate
run through ``juro.spice.run``) are:

.. list-table::
   :header-rows: 1

   * - temperature
     - across R_PTAT
     - across R_CTAT
     - I_C
   * - −40 °C
     - 42.8 mV
     - 263.5 mV
     - 14.58 mA
   * - −15 °C
     - 47.5 mV
     - 255.2 mV
     - 14.52 mA
   * - 27 °C
     - 55.6 mV
     - 241.3 mV
     - 14.46 mA
   * - 85 °C
     - 67.0 mV
     - 223.3 mV
     - 14.53 mA
   * - 125 °C
     - 75.0 mV
     - 212.2 mV
     - 14.66 mA

With this reference the whole cell at its centre segment drifts by 1.99 % at most over −40 to
125 °C at every corner and supply (hold.drift_pct in the sign-off run): 1.35 to 1.37 % at typ,
1.61 to 1.62 % at fast, 1.54 to 1.57 % at hbt_fast_res_slow, 1.64 to 1.65 % at
hbt_slow_res_fast and 1.96 to 1.99 % at slow. The curve is a shallow bow, so the largest error
sits at one of the two ends. This is what part 2 must keep under the specification's ±5 % after
trimming, with the DAC's own spread added.

Current budget
--------------

Branch currents at typ, 3.3 V and 27 °C, from the node voltages across the cell's resistors
(a separate run of benches/bias/dc.sp; tests/test_bias.py checks the same decomposition against the
supply current):

.. list-table::
   :header-rows: 1

   * - branch
     - current
     - share of I_C (14.46 mA)
   * - PTAT core, DAC input copy, cascode bias and start-up kill (six units of I_PTAT)
     - 124 µA
     - 0.86 %
   * - VBB generator (ten units of I_PTAT)
     - 206 µA
     - 1.43 %
   * - CTAT branch and its copy
     - 15 µA
     - 0.10 %
   * - DAC output
     - 64 µA
     - 0.44 %
   * - reference into node A
     - 319 µA
     - 2.20 %
   * - sum / supply current
     - 726 µA / 723 µA
     - 5.00 %

QB1's collector current (Q1's base current, 28 µA) is drawn from the VBB generator and is inside
its 206 µA. The overhead row (bias_overhead, at most 10 %) holds at every corner and supply on
the schematic, from 3.02 % (hbt_fast_res_slow) to 8.00 % (hbt_slow_res_fast, 3.63 V) in the
sign-off run. It is worst where the centre segment gives the least collector current, and
trimming to the target raises the collector current there.

Device stress
-------------

From the sign-off run (juro.post.dc on every operating point; the largest VCE inside the cell was
read by running juro.post.dc again on the same folders with Q1 exempted):

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - where
   * - stress_vce, at most 1.4 V
     - 1.20 V
     - Q1, which the bench holds at 1.2 V; inside the cell the largest is 1.19 V on the VBE
       multiplier QM at fast, −40 °C
   * - stress_vcb, at most 3.8 V
     - 0.39 V
     - Q1 at slow, 2.97 V
   * - stress_lv, at most 1.32 V
     - not measured
     - the cell holds no sg13_lv device until the DAC switches

Start-up
--------

The startup bench ramps VCC from 0 V in 10 ns and in 10 µs and reads Q1's current 5 µs after
the ramp ends. The sign-off run covers −40 °C (fast and hbt_fast_res_slow) and 125 °C (slow and
hbt_slow_res_fast) at 2.97 and 3.63 V, and typ at 27 °C. The largest difference from the
operating point is 0.00036 % (hbt_fast_res_slow, 2.97 V), against the row's 2 %. The cell wakes
when VCC passes about 0.9 V. The transients need Gear integration and a 10 ns step limit,
because the solver stalls at that moment with the trapezoidal rule.

VBB
---

VBB is made from a diode and a VBE multiplier, so it follows VBE, and VCE1 = VBB − VBE(Q2) comes
out near 1.09 V at 27 °C, below the 1.2 V of the plan. The span run loads VBB as Q2's base will:

.. list-table::
   :header-rows: 1

   * - corner (3.3 V, 27 °C)
     - VBB change for 70 µA drawn
     - for 220 µA pushed in
   * - typ
     - −73.5 mV
     - +145.3 mV
   * - slow
     - −94.5 mV
     - +166.2 mV
   * - fast
     - −60.1 mV
     - +127.4 mV
   * - hbt_fast_res_slow
     - −74.1 mV
     - +146.0 mV
   * - hbt_slow_res_fast
     - −75.9 mV
     - +146.8 mV

Q2's reverse base current at the bcs corner (0.07 to 0.22 mA in the design review's runs) thus
raises VCE1 by up to about 0.15 V, which leaves VCE1 under the row's 1.4 V. Because QB1's
collector also sits on VBB, Q1's current moves by about 0.4 % for every 15 mV on VBB (a separate
run of the dc bench with a current source on VBB). The unit
core's dc and hold benches will judge both effects with Q2 in place.

Span of the trim DAC
--------------------

The span run finds, at each corner and supply, the factor by which I_REF must move from its
centre value to bring Q1 to the 14 mA target at 27 °C:

.. list-table::
   :header-rows: 1

   * - corner
     - I_C at the centre code, 27 °C
     - factor at 2.97 V
     - at 3.3 V
     - at 3.63 V
   * - typ
     - 14.3 to 14.4 mA
     - 0.965
     - 0.959
     - 0.955
   * - slow
     - 10.4 mA
     - 1.581
     - 1.573
     - 1.565
   * - fast
     - 20.4 to 20.5 mA
     - 0.554
     - 0.551
     - 0.549
   * - hbt_fast_res_slow
     - 17.4 to 17.5 mA
     - 0.715
     - 0.711
     - 0.708
   * - hbt_slow_res_fast
     - 12.4 to 12.5 mA
     - 1.202
     - 1.195
     - 1.190

The DAC must therefore move I_REF from 0.549 to 1.581 of its centre value, a ratio of 2.88 to 1,
before any margin for mismatch and for the half step of trimming error. Part 2 builds it to span
at least 0.50 to 1.75, in steps of about 2 % of I_REF, which are 1.2 to 1.4 % of I_C. The target
of 14 mA may still move within 12 to 16 mA when the unit core's design study weighs Gmax at the
slow corner. The factors then scale by (target / 14 mA)^(1/0.65).

Not done yet
------------

- The trim DAC, its trim bench, the hold figure after trimming and the faults mirror_halved and
  trim_bits_reversed come with the second part.
- stress_lv cannot be judged until the DAC brings sg13_lv devices into the cell.
- The cell has no layout yet. Its placement description places the primitives on a coarse grid
  without routes, only so that the netlister writes the schematic.
