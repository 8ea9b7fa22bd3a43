Bias cell
=========

juro_bias sets the collector current of the core's common-emitter device Q1 and holds it over
corners, supply and temperature, and it makes VBB, the base voltage of the common-base device Q2.
The target is 17 mA at 27 °C, trimmed once by a 7-bit DAC and then held from −40 to 125 °C.

=========  =========  ==============================================================
port       direction  description
=========  =========  ==============================================================
VCC        supply     2.97 to 3.63 V
VDD12      supply     1.2 V for the DAC's switch gates and the range inverter
GND        ground     substrate and the sub-cells' rings
TRIM[6:0]  in         trim code, 1.2 V logic; TRIM[6] selects the upper range
BASE       out        Q1's base, through the ballast RB
VBB        out        Q2's base bias, regulated; sources Q1's and Q2's base currents and
                      sinks Q2's reverse base current
=========  =========  ==============================================================

Every bench of the bias configuration drives the stacked core pair as the unit core will. Q1 and
Q2 are kit npn13G2 devices with ten emitters, Q2's base is fed from VBB through RBB = 200 Ω, and
its collector from the supply under test through the bench's bias tee.

We take the figures below from these runs, on commit 4cdd7cd:

- *the sign-off run*, ``signoff run signoff/bias.toml``, on the extracted cell. It runs the dc,
  hold, startup and trim benches at five corners and three supplies, the hold bench in 30
  fixed-seed mismatch samples at slow, 2.97 V and at fast, 3.63 V, the trim and mirror benches in
  30 samples at typ, and the two faults.
- *the schematic runs*, ``signoff sim signoff/bias.toml BENCH --schematic`` with the hold bench at
  3.3 V and the ceiling bench.
- *the span run*, ``signoff sim signoff/bias.toml span --schematic --at vdd=2.97,3.3,3.63``, and
  *the VBB run*, the same with the vbb bench at 2.97 and 3.63 V.

The substrate ties of the Layout section and the finer steps of the trim search and of the
temperature sweeps came after 4cdd7cd. In the clean-clone CI run of commit 3ab6b79, every row's
worst figure agreed with the one below to the digits printed, apart from trim_range_up (74.6 %)
and startup (0.00098 %). The tables per corner were not compared again.

Core current
------------

The target of 17 mA came from the core study (``benches/core/bias_study.py``, with the core fed
by the bias cell and trimmed by its own DAC, on commit 1a0e886 with the 6-bit DAC). It is the
highest current for which the DAC reached the slow corner without passing NPN13G2_ICMAX at the
fast one. With the stabilising network of the unit core, the study gave at 17 mA on the schematic
a Gmax at 160 GHz of at least 8.00 dB (hbt_slow_res_fast, 3.63 V), a K of at least 1.041 and a mu
of at least 1.008, so row gmax_160 has no margin left for the layout. The 7-bit DAC keeps the
target. VBB, the loop and the trimmed current are the same, and a new target would need the core
study again.

Circuit
-------

The loop follows the linear-bias circuit of the Doherty slides (circuit implementation, stacked
DA/PA stages). I_REF flows through the 1 kΩ into node A, which carries the diode stack QB2 and QB3
and the 200 fF bypass. QB1 follows node A and drives Q1's base through RB = 300 Ω. Its collector
sits on VBB, so its VCE stays near 1.3 V. All loop devices are npn13G2 with one 0.07 × 0.9 µm²
emitter. The loop makes VBE(QB2) + VBE(QB3) = VBE(QB1) + VBE(Q1), and QB1 carries only Q1's base
current, so I_C grows with beta and I_REF stays near 2.4 % of I_C.

==================  ==========================================================  ===================================
block               devices                                                     purpose
==================  ==========================================================  ===================================
PTAT core           QA (4 one-emitter devices), QB (4 eight-emitter devices),   I_PTAT = ΔVBE / R_PTAT, 20.6 µA
                    R_PTAT = 2.70 kΩ, hv PMOS mirror pmir (2 units of 4/2 µm    at 27 °C
                    per I_PTAT), hv NMOS cascode mnc on QB, 1 pF from VCC to
                    the mirror's gates
cascode bias        one unit of I_PTAT into two diodes and 20 kΩ                VCAS, about 1.9 V, for mnc
start-up            msu pulls the mirror gate low while the weak hv PMOS mpu    leaves the zero-current state, then
                    holds its gate up; mk shorts that gate once the kill        draws under 1 µA
                    branch carries current
CTAT branch         one unit of I_PTAT into two diodes, hv NMOS follower into   half of it is added to I_PTAT at
                    R_CTAT = 40.1 kΩ, mirrored 2:1                              the DAC input (I_DIN)
VBB regulator       14 units of I_PTAT (mpv) into VBB, error device QM with     VBB = (VBE(QM) + I_PTAT R_E)
                    R_E = 10 kΩ, divider R2 / R1 = 65 / 50 kΩ, hv PMOS shunt    (1 + R2 / R1), 2.19 V at typ
                    mps driven from QM's collector, 1 pF there
trim DAC            see below                                                   I_DAC over a span of 7 to 8
mirror into node A  hv PMOS pna and pna2, two rows of 25 units of 36/0.5 µm,    I_REF = 4 × I_DAC
                    10 input and 40 output units, then the 1 kΩ
loop                QB1, QB2, QB3, RB, the 200 fF cap_cmim at node A            drives Q1
==================  ==========================================================  ===================================

QA and QB have four parallel devices each. The kit's npn13G2 mismatch model gives every instance
its own area error of 10 % (one sigma) whatever its emitter count, and the area ratio of the PTAT
pair sets both I_PTAT and its share in I_DIN. With one device each, the cold end of the hold
moved by 0.39 % (one sigma) at fast, 3.63 V in a study with mismatch in the HBTs only.

Every npn13G2 whose collector would otherwise sit near VCC has an hv NMOS cascode: mnc on QB with
its gate on VCAS, and mnd on the DAC's output devices with its gate on VBB.

The VBB run loads VBB with the core pair, CBB and its 3 pH return at the trimmed code. VBB sits at
2.13 to 2.22 V over the corners. Its impedance is at most 4.8 Ω at 1 kHz and peaks at 1.22 kΩ
(slow, 2.97 V). A 100 µA step into VBB moves it by at most 0.47 mV 390 ns later, with an
overshoot of at most 97 mV.

Trim DAC
--------

The DAC sets a voltage across a bank of rppd legs, and their conductance sets the current that
its output devices pass to the mirror into node A.

- QDI (six one-emitter devices, diode-connected on DIN) carries I_DIN into its degeneration
  ra + rb. The range switch srange (16 lv NMOS units) shorts rb while its gate TB is high. TB is
  TRIM[6] inverted by an lv CMOS inverter on VDD12, so TRIM[6] = 1 puts all of ra + rb under QDI
  and raises the voltage at DEO by about 3.3 times. This is the upper range.
- QDO (six four-emitter devices) copies that voltage onto DEO, the common head of the legs. Six
  devices on each side average the npn13G2 area errors, which set the ratio of the two ranges,
  because a VBE offset adds alike to the 0.17 to 0.19 V of the lower range and the 0.55 V of the
  upper one.
- The legs run from DEO to ground through sg13_lv_nmos switches at their grounded ends. The base
  leg is always on, and six legs are switched by TRIM[5:0].
- The cascode mnd (eight hv NMOS units of 20/1 µm) passes the DAC current to PN. Its gate sits on
  VBB. In the upper range DEO reaches about 0.7 V at 125 °C, where a gate on VCAS would leave
  QDO's collector at 0.81 V.

============  ===============================  =============  ============  ===================
leg           rppd segments                    conductance    switch units  gate
============  ===============================  =============  ============  ===================
base          4 in parallel, 0.5 × 42.86 µm    28 LSB legs    28            VDD12
bit 0 to 3    8, 4, 2 and 1 in series,         1, 2, 4, 8     1, 2, 4, 8    TRIM[0] to TRIM[3]
              0.5 × 37.5 µm
bit 4, 5      2 and 4 in parallel,             16, 32         16, 32        TRIM[4], TRIM[5]
              0.5 × 37.5 µm
============  ===============================  =============  ============  ===================

Within each range the code steps the conductance linearly from 28 to 91 LSB legs, and the range
bit multiplies the whole range by about 3.3. The step from code 63 to code 64 is therefore set by
rb, which must keep it positive in every mismatch sample and below the first step of a range. In
the sign-off run it is 1.49 to 1.74 % at the corners and 0.84 to 2.23 % in the 30 samples of the
trim bench at typ. The DAC is geometric in two pieces, which serves the limits at both of its
ends:

- the largest step is the first step of each range, 1/28 of the conductance, which the loop's
  exponent of about 0.63 turns into at most 2.2 % of I_C (row trim_step);
- code 64, the first code that a successive-approximation search tries, sits near the geometric
  middle of the span, so a part at the fast corner is never tried far above its own code.

Span
~~~~

The DAC must bring every corner and every die to 17 mA. The span run gives the corners' need at
the centre code as factors on I_REF from 0.549 (fast, 3.63 V) to 1.649 (slow, 2.97 V), with the
loop's exponent between 0.625 and 0.640 at the target. Mismatch moves I_C at a fixed code by
8.6 % (one sigma of ln I_C at code 64 in 120 samples at slow, 2.97 V, the span bench on the
schematic with ``--samples 120``). A die three sigma weak at slow, 2.97 V therefore needs
17 / 0.77 ≈ 22 mA of nominal-die I_C from the top code, and one three sigma strong at fast,
3.63 V needs 17 / 1.30 ≈ 13.1 mA from the bottom code. At 27 °C the extracted cell gives (sign-off
run):

============  ==========  ==========  ==========
corner        code 0      code 64     code 127
============  ==========  ==========  ==========
fast, 3.63 V  12.90 mA    24.37 mA    44.35 mA
slow, 2.97 V  6.10 mA     12.23 mA    22.57 mA
============  ==========  ==========  ==========

From code 0 to code 127 I_C rises 3.4 times at fast, 3.63 V and 3.7 times at slow, 2.97 V, which
the loop's exponent turns into a span of about 7 to 8 in I_REF.

Trim and hold
-------------

The trim search (benches/bias/trim_search.inc, included by every bench) sweeps all 128 codes at
27 °C in one DC sweep, so that each point starts from its neighbour's solution. Between each two
codes the bits that change ramp over three more points of the sweep, because one step of the code
can switch half the DAC at once (TRIM[5], or the range bit), and on the extracted cell such steps
stopped the sweep with both of ngspice's solvers. It prints Q1's
current at every code and keeps the code nearest the target. The bench then runs at the corner's
own temperature with that code. The hold bench sweeps the temperature from −40 to 125 °C in 2.5 °C
steps, so that each point starts from its neighbour's solution, and takes 27 °C from the search's
own point. ic_hold is the largest error from the target at −40, −15, 27, 85 and 125 °C, the
temperatures of the specification's row. It is the drift of the trimmed cell plus the trimming
error of at most half a step.

The trimmed code and ic_hold on the extracted cell (sign-off run):

=================  ==========  ==========  ==========
corner             2.97 V      3.3 V       3.63 V
=================  ==========  ==========  ==========
typ                65: 1.78 %  64: 0.93 %  63: 0.82 %
slow               86: 2.25 %  85: 2.60 %  83: 1.68 %
fast               21: 1.47 %  20: 2.18 %  18: 1.96 %
hbt_fast_res_slow  38: 1.79 %  36: 1.96 %  34: 2.31 %
hbt_slow_res_fast  73: 1.20 %  72: 1.11 %  72: 2.63 %
=================  ==========  ==========  ==========

At twelve of the fifteen points the largest error falls at −40 °C, where the reference's slope
leaves the loop a little high. At typ it falls at 125 °C.

Mismatch at the extremes
~~~~~~~~~~~~~~~~~~~~~~~~

Rows of our own hold the trim in mismatch where the span is tightest. Each runs the hold bench in
30 fixed-seed samples at one supply (sign-off run). The slow corner at 2.97 V needs the most
reference current and the fast corner at 3.63 V the least (span run).

======================================  ===========  ====================  ====================
row                                     limit        slow, 2.97 V          fast, 3.63 V
======================================  ===========  ====================  ====================
hold_mismatch_slow and _fast (ic_hold)  at most 5 %  3.65 % (mean 2.27 %,  4.07 % (mean 2.52 %,
                                                     sigma 0.61 %)         sigma 0.77 %)
range_margin_slow and _fast (target     at least     40.2 steps            5.6 steps
inside the DAC's range)                 0.5 steps
trimmed codes                                        74 to 103             6 to 36
======================================  ===========  ====================  ====================

NPN13G2_ICMAX
~~~~~~~~~~~~~

No code that a part is trimmed to, and no code that a successive-approximation search tries on
its way there at 27 °C, may take Q1 past 35 mA (3.5 mA per emitter). juro.post.trim and
juro.post.hold rebuild the search's trial codes from the bench's table (MSB first, each bit kept
while the trial code's current does not pass the target) and take the largest current among them
(ic_search_max_ma). The hold bench also prints the trimmed code's largest current from −40 to
125 °C (ic_peak_ma). The sweep over every code is reported, not bounded (ic_max_ma).

==========================================  ==========================
row                                         worst (sign-off run)
==========================================  ==========================
icmax_search, every corner and supply       25.68 mA (typ, 3.3 V)
icmax_search_fast, 30 samples, fast 3.63 V  28.51 mA
icmax_hold                                  17.45 mA (hbt_slow_res_fast, 3.63 V)
ic_max_ma, reported                         45.13 mA (fast, 3.63 V, top code at −40 °C)
==========================================  ==========================

Reference path and its ceiling
------------------------------

At the top code the reference path runs out of supply before the DAC runs out of codes. At slow,
2.97 V and 27 °C node A sits at 1.78 V for the 0.94 mA of I_REF that 22.5 mA of I_C needs. The
1 kΩ (1.09 kΩ at the slow resistor corner) takes the mirror's drains to 2.81 V, which leaves the
mirror's output units 0.16 V (ceiling run, below). We widened the path as far as it pays:

- the mirror into node A has two rows, 40 output units of 36/0.5 µm in all;
- the VBB regulator's source has 14 units of I_PTAT instead of 12, because with 12 VBB sagged by
  40 mV at the top code at slow, 2.97 V;
- VCC comes down on 6 µm of TopMetal1 onto the middle of each row's source strap, the straps are
  0.8 µm wide, NO runs on 3.5 µm of Metal4, and the 1 kΩ is drawn 4 µm wide;
- I_REF reaches QB2's collector from the 1 kΩ on a 5.5 µm band of Metal1 to Metal4 with 121-via
  arrays. The extraction puts no wire resistance on nets that touch an npn13G2, so we estimate
  this one from the drawn metal and the kit's sheet and via resistances at 0.3 Ω.

Row trim_ceiling asks for at least 22.5 mA at the top code at slow, 2.97 V and 27 °C. The
sign-off run gives 22.57 mA, and the search table of the ceiling run on the schematic gives
22.76 mA.

The ceiling run (``signoff sim signoff/bias.toml ceiling --schematic --corner slow --at
vdd=2.97``) searches for 22.5 mA at 27 °C, reads node A and the mirror's drains, and then reads one
output unit of the mirror into node A from −40 to 125 °C. It picks code 123 and gives:

=========================  ==========  ==========  ==========
figure                     −40 °C      27 °C       125 °C
=========================  ==========  ==========  ==========
VDS − VDSAT, output unit   61.0 mV     7.9 mV      −44.1 mV
I_C at code 123                        22.52 mA    21.47 mA
=========================  ==========  ==========  ==========

The mirror leaves saturation above about 40 °C, and at 125 °C Q1's current at that code falls by
4.7 %. The reference asks for about 20 % more I_REF at 125 °C than at 27 °C, and node A plus the
1 kΩ leave no room for it at 2.97 V. The weakest of the 30 samples of row hold_mismatch_slow
needs code 103 and holds, but a die that needs code 123, about three sigma weak, loses 4.7 % at
125 °C on top of its own drift. The requirement that the mirror stay saturated at every
temperature is unmet and stands in signoff/pending with this figure. The three changes above
(the second row, the larger VBB source, the wider supply and output wiring) each raised the
ceiling, and none of them moves node A or the 1 kΩ's drop, which use 2.81 of the 2.97 V.

Overhead, stress and start-up
-----------------------------

===============  ==============  =======================================
row              limit           worst (sign-off run)
===============  ==============  =======================================
bias_overhead    at most 10 %    8.86 % (hbt_slow_res_fast, 2.97 V)
trim_range_down  at least 20 %   47.1 % (fast, 3.63 V)
trim_range_up    at least 20 %   74.7 % (fast, 2.97 V)
trim_step        at most 3 %     2.21 % (slow, 2.97 V, code 0 to 1)
trim_monotonic   1               1 in all 30 samples
stress_vcb       at most 3.8 V   1.473 V (Q2, slow, 3.63 V)
stress_vce       at most 1.4 V   1.336 V (Q1, hbt_slow_res_fast, 3.63 V)
stress_lv        at most 1.32 V  1.200 V (the switches' gates on VDD12)
startup          at most 2 %     0.0009 % (hbt_fast_res_slow, 3.63 V)
===============  ==============  =======================================

The startup bench ramps VCC and the core's supply from 0 V as raised cosines over 10 ns and over
10 µs, and reads Q1's current 5 µs after each ramp. The transients run with Gear integration, the
KLU solver, a relative tolerance of 1e-4, a truncation-error tolerance of 1, 10 fF and 1 TΩ from
every node to ground, and a 1 ns step limit on the fast ramp. Each of these answers a stop that
an extraction showed, and the bench's comments name them. Magic names and orders the extracted
nets differently from run to run, so no run proves that every extraction converges. With these
settings, three further extractions ran all ten corners and supplies without a stop, and so did
the extraction that had stopped at hbt_slow_res_fast, 3.63 V with 1 fF.

Layout
------

juro_bias is assembled from three sub-cells. The compiler lays out each one whole inside its own
substrate ring, and the primitives configuration judges each on its own.

==============  =====================================================  ===============
sub-cell        contents                                               size
==============  =====================================================  ===============
juro_bias_ref   PTAT core, cascode bias, start-up, CTAT branch, the    134.3 × 98.8 µm
                PTAT and CTAT mirrors, and the two rows of the mirror
                into node A
juro_bias_dac   QDI, ra, rb, the range switch and inverter, QDO, mnd,  79.3 × 83.7 µm
                the seven legs and their switches
juro_bias_loop  QB1 to QB3, RB, the 200 fF at node A, the 1 kΩ, and    113.9 × 59.2 µm
                the VBB regulator
==============  =====================================================  ===============

The reference sits top left with the loop to its right, so that VBB and BASE leave on the right
side towards Q1 and Q2. The DAC sits under the reference with TRIM[6:0] and VDD12 on the bottom
side. juro_bias measures 255.8 × 194.7 µm. DIN and PN cross the 8 µm channel under the reference
on Metal3 tracks, and NO, K and PG cross the 6 µm channel to the loop on Metal2. VBB runs from the
loop's edge pin down the loop's right side and back along the channel to mnd's gate. The
sub-cells' rings are strapped on 2 µm Metal1 across both channels.

- QA and QB stand side by side in one row at the top of the reference, and R_PTAT returns to QA's
  emitters on its own 3 µm wire.
- The two rows of the mirror into node A stand one above the other at the same x, each
  common-centroid, so the pair shares one centroid.
- QDI's six devices stand in one row above QDO's six. rb returns to the switch sources on its own
  2 µm wire, so the switches' ground drop lifts QDI's emitter as much as the legs' and cancels.
- The legs stand in one row at 0.85 µm spacing on a 2 µm DEO trunk, and each leg's switches sit
  at its grounded end.
- Two ptap strips tie the substrate where the rings lie more than 20 µm from N+ Activ (LU.b). One
  runs under mnd in the DAC, between its thick oxide and the heads of ra and rb, and one stands
  upright between rct and mct in the reference. Each is wired to its ring on Metal1.

=====================  ==========================  ==========  ========
port                   side                        metal       width
=====================  ==========================  ==========  ========
VCC                    top                         TopMetal1   3.0 µm
GND                    every side (the rings)      Metal1      0.6 µm
VBB                    right                       Metal3      1.0 µm
BASE                   right                       Metal2      0.8 µm
TRIM[0]                bottom                      Metal2      0.3 µm
TRIM[1] to [6], VDD12  bottom                      Metal4      0.55 µm
=====================  ==========================  ==========  ========

Extracted cell against the schematic
------------------------------------

signoff/bias.toml judges the Magic extraction of juro_bias with wire resistance (``parasitics =
"rc"``). At a fixed code the extraction gives 0.5 to 0.9 % less I_C than the schematic, and the
search makes up for it with at most one code more. The dc, hold, trim and mirror benches add
1 TΩ from every node to ground (a few pA), because some of the extraction's operating points did
not converge without it. At 3.3 V (schematic runs and sign-off run):

==================  =================  ====================
corner              code, sch / ext    ic_hold, sch / ext
==================  =================  ====================
typ                 64 / 64            2.08 / 0.93 %
slow                84 / 85            2.29 / 2.60 %
fast                19 / 20            1.49 / 2.18 %
hbt_fast_res_slow   35 / 36            1.56 / 1.96 %
hbt_slow_res_fast   72 / 72            2.12 / 1.11 %
==================  =================  ====================

Faults and special cases
------------------------

- mirror_halved (both rows of the mirror into node A at 1:2) fails ic_hold at slow at
  every supply, from 6.78 % at 3.63 V to 8.78 % at 2.97 V, where the search ends at code 127. At
  the other corners the wider DAC trims it back to within 3.5 % (sign-off run), as finding 10 of
  the design review (Findings of the plan review) expected.
- trim_bits_reversed (TRIM[0] on the largest fine leg, TRIM[5] on the smallest) fails
  trim_monotonic in all 30 samples (sign-off run).
- The stretch row mirror_matching measures 6.32 % against 3 %, with a mean of 3.47 % and a
  sigma of 0.95 % (sign-off run). The mean is the systematic error of the mirror into node A,
  whose 40 output units see a larger VDS than its diode-connected input at typ (about 1.2 V
  against 0.75 V). Equalising the two would need a cascode on the output, for
  which the top code leaves no room at 2.97 V (0.16 V across the output units, Reference path),
  or an input level shift that follows the output's VDS over code and supply, which spans 0.16 to
  1.5 V. Neither fits, so the row stays unmet and stands in signoff/pending.

Not done yet
------------

- The mirror into node A leaves saturation above about 40 °C at the 22.5 mA code at slow, 2.97 V
  (Reference path and its ceiling).
- The extraction's wire resistance still costs about 1 % of I_C at a fixed code.
- The span, vbb and ceiling benches run on the schematic only.
- Every bench starts from cold operating points: the search's first code at 27 °C, and the
  trimmed code (the trim bench's code 127) at the corner's temperature after the search's reset.
  Without a first guess, one of 90 such operating points at code 0 (fast, 3.63 V, 30 samples on
  each of three extractions) failed, and on one of those extractions so did the dc bench's at
  hbt_slow_res_fast, 3.3 V. The search now sets a node set on VBB, DIN and NO, with which all 90
  converged to the same currents and both failing benches ran through. That is evidence on the
  extractions tried, not a proof for every extraction. ngspice's last fallback, a transient
  operating point, cannot stand in, because it can settle in the cell's zero-current state: with
  the supplies ramped it did so at code 112 of a fast-corner sample.
