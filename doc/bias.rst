Bias cell
=========

juro_bias sets the collector current of the core's common-emitter device Q1 and holds it over
corners, supply and temperature. It also makes VBB, the base voltage of the common-base device
Q2. This note covers the three-HBT loop, the reference with its start-up, the VBB regulator, the
reference path into node A and the choice of the core current. The trim DAC is still held by a
fixed rppd segment of its centre value, and the ports TRIM[5:0] and VDD12 are reserved for it.
The cell is judged on the schematic for now (``layout = ""`` in signoff/bias.toml).

Every bench of the bias configuration drives the stacked core pair, as the unit core will: Q1
and Q2 are kit npn13G2 devices with ten emitters, Q2's base is fed from VBB through RBB = 200 Ω
(rppd), and Q2's collector is fed from the supply under test through the bench's bias tee. Q2's
reverse base current therefore reaches the VBB regulator in every run, and the dc bench prints
VCE1 (``vce1_v``).

The figures below come from these runs, all on the schematic and on the commit that adds this
note:

- the sign-off run, ``signoff run signoff/bias.toml`` (benches dc, hold and startup, five corners,
  2.97, 3.3 and 3.63 V), called *the sign-off run*;
- the span run, ``signoff sim signoff/bias.toml span --schematic --at vdd=2.97,3.3,3.63``;
- the VBB run, ``signoff sim signoff/bias.toml vbb --schematic --at vdd=2.97,3.63``;
- the core study, ``python3 benches/core/bias_study.py OUT fb=6k:300f+rret=22 --targets "14m 16m
  17m 18m 20m"``, which feeds the core of benches/core/sp_bias.sp from juro_bias and trims the
  DAC segment to each target at 27 °C before the S-parameter run at the corner's temperature.

Core current
------------

The target is **17 mA** of Q1 collector current at 27 °C. It is the highest current for which the
trim DAC can reach the target at the slow corner without any code taking Q1 past NPN13G2_ICMAX
(3.5 mA per emitter, 35 mA) at the fast corner.

The two limits pull in opposite directions. The slow corner at 2.97 V needs 1.65 times the
centre I_REF to reach the target, while at the same code the fast corner carries about twice the
slow corner's current (span run, table below). With the top of the DAC at 1.70 times the centre
I_REF, which leaves 3 % for steps and mismatch above the slow corner's need, Q1 reaches 34.0 mA at
the fast corner, 3.63 V and 125 °C. Scaled to a target of 18 mA, the same top gives about 36 mA. A higher target needs
a clamp on the top codes that depends on the HBT corner, and none was found.

The core study gives the RF rows at each candidate target, with the stabilising network of the
unit core's RF study (6 kΩ with 300 fF from RFOUT to Q1's base, and 22 Ω across the 3 pH return)
and the cell's own VBB. K and mu are the minimum from 1 to 300 GHz at the fast HBT corners, Gmax
is MAG or MSG at 160 GHz at the slow HBT corners (hsrf is hbt_slow_res_fast, hfrs is
hbt_fast_res_slow), and dT2 is Q2's temperature rise at slow, 3.63 V:

.. list-table::
   :header-rows: 1

   * - target
     - Gmax slow 2.97 / 3.63 V
     - Gmax hsrf 2.97 / 3.63 V
     - K fast 2.97 / 3.63 V
     - K hfrs 2.97 / 3.63 V
     - mu, least of all runs
     - VCE1
     - dT2
   * - 14 mA
     - 8.14 / 7.83 dB
     - 8.05 / 7.75 dB
     - 1.127 / 1.241
     - 1.032 / 1.147
     - 1.009
     - 1.296 to 1.361 V
     - 46 K
   * - 16 mA
     - 8.39 / 8.01 dB
     - 8.31 / 7.94 dB
     - 1.133 / 1.260
     - 1.038 / 1.166
     - 1.009
     - 1.282 to 1.351 V
     - 52 K
   * - 17 mA
     - 8.49 / 8.08 dB
     - 8.41 / 8.01 dB
     - 1.136 / 1.269
     - 1.041 / 1.175
     - 1.008
     - 1.276 to 1.346 V
     - 56 K
   * - 18 mA
     - 8.57 / 8.13 dB
     - 8.49 / 8.06 dB
     - 1.140 / 1.279
     - 1.044 / 1.184
     - 1.008
     - 1.269 to 1.341 V
     - 59 K
   * - 20 mA
     - 8.69 / 8.20 dB
     - 8.61 / 8.13 dB
     - 1.147 / 1.299
     - 1.051 / 1.204
     - 1.008
     - 1.255 to 1.333 V
     - 65 K

K and mu hold above 1.001 at every candidate. Gmax is lowest at hbt_slow_res_fast and 3.63 V, where
Q2 runs hottest. At 17 mA it is 8.01 dB, 0.01 dB above the row on the schematic, so the row has no
margin left for extraction. 20 mA would buy 0.12 dB, and it is also the most that the reference
path delivers with its mirror in saturation (0.12 V above the knee at slow, 2.97 V and 125 °C).
The ideal-bias study of the network (benches/core/study.py) found that Gmax at the slow corners
needs VCE1 of about 1.35 V at 125 °C and 3.63 V, which sets the level of VBB below.

Circuit
-------

The loop follows the linear-bias circuit of the Doherty slides (circuit implementation, stacked
DA/PA stages). The reference current I_REF flows through the 1 kΩ into node A, which carries the
diode stack QB2 and QB3 and the 200 fF bypass. QB1 follows node A and drives Q1's base through
RB = 300 Ω. QB1's collector sits on VBB, so its VCE stays near 1.3 V instead of following VCC.
All loop devices are npn13G2 with one 0.07 × 0.9 µm² emitter. The loop makes VBE(QB2) + VBE(QB3) =
VBE(QB1) + VBE(Q1), and QB1 carries only Q1's base current, so I_C grows with beta and I_REF
stays near 2.4 % of I_C.

.. list-table:: Blocks of juro_bias
   :header-rows: 1
   :widths: 20 50 30

   * - block
     - devices
     - purpose
   * - PTAT core
     - QA (1 emitter) and QB (8 emitters), R_PTAT = 2.70 kΩ, hv PMOS mirror pmir (pattern
       GFEDDCBAABCDDEFG, 2 units of 4/2 µm per I_PTAT), hv NMOS cascode mnc on QB, 1 pF from VCC to
       the mirror's gates
     - I_PTAT = ΔVBE / R_PTAT, 20.6 µA at 27 °C
   * - cascode bias
     - one unit of I_PTAT into two diodes (qc1, qc2) and 20 kΩ
     - VCAS, about 1.9 V, for the gates of the two cascodes
   * - start-up
     - msu pulls the mirror gate low while its gate is held up by the weak hv PMOS mpu; mk shorts
       that gate once the kill branch (two units into 80 kΩ) carries current
     - leaves the zero-current state, then draws under 1 µA
   * - CTAT branch
     - one unit of I_PTAT into two diodes (qt1, qt2), hv NMOS follower mct into R_CTAT = 36.5 kΩ,
       mirrored 2:1 by pctat (pattern ABA)
     - 11.7 µA at 27 °C, half of it summed with I_PTAT at the DAC input
   * - VBB regulator
     - 12 units of I_PTAT (mpv) into VBB; error device QM (1 emitter) with R_E = 10 kΩ and one unit
       of I_PTAT as its load; divider R2 / R1 = 65 / 50 kΩ; hv PMOS follower shunt mps (ten 10/0.5
       µm units, well on VBB) driven from QM's collector; 1 pF on that collector
     - VBB = (VBE(QM) + I_PTAT R_E)(1 + R2 / R1), 2.19 V at typ; sources Q1's and Q2's base
       currents and sinks Q2's reverse base current
   * - DAC (centre segment)
     - QDI with 15 kΩ and QDO (3 emitters) with R_DAC = 10.6 kΩ, hv NMOS cascode mnd
     - I_DAC = 39 µA; the next part replaces R_DAC with switched rppd segments
   * - mirror into node A
     - hv PMOS pna, pattern BBBBBABBBBBBBBBBABBBBB of 40/0.5 µm units (1:10), then the 1 kΩ
     - I_REF = 10 × I_DAC, 404 µA
   * - loop
     - QB1, QB2, QB3, RB, the 200 fF cap_cmim at node A
     - drives Q1

Every npn13G2 whose collector would otherwise sit near VCC has an hv NMOS cascode with its gate
on VCAS (QB in the core, QDO in the DAC). The largest VCE of any npn13G2 in the cell is 1.29 V,
on QB1 at the slow corner.

VBB regulator
-------------

VCE1 = VBB − VBE(Q2) must stay in a narrow window: at most 1.4 V everywhere (row stress_vce), and
near 1.35 V at the hot slow corners at 3.63 V, where Gmax needs it. VBB is therefore made from a
VBE plus a PTAT voltage, scaled by the divider, which gives VCE1 a small positive slope with
temperature, and it is held by a shunt regulator instead of the diode over a VBE multiplier of
the first part. QM compares the divided VBB with its own VBE plus the drop of I_PTAT in R_E. Its
collector drives the gate of the PMOS follower mps, which sinks whatever the source mpv gives and
the load does not take. A current pushed into VBB turns mps on harder, and a current drawn out of
it is taken from mps's share, up to the 247 µA (at 27 °C, PTAT) of the source.

From the VBB run, with the core pair, CBB and its 3 pH return on VBB:

.. list-table::
   :header-rows: 1

   * - quantity
     - worst over corners at 2.97 and 3.63 V
   * - impedance at 1 kHz
     - 0.54 to 5.3 Ω (hbt_slow_res_fast, 2.97 V)
   * - highest impedance, near 30 to 50 MHz
     - 450 to 1064 Ω (slow, 2.97 V), the follower's own 1/gm above the loop's bandwidth
   * - shift for 100 µA pushed in, 390 ns after the edge
     - at most 0.51 mV
   * - spike at the 1 ns edge
     - at most 88 mV, recovering without ringing

The span run adds 50 µA drawn and 400 µA pushed in on top of the core pair: VBB moves by −0.23 mV
and +0.76 mV at worst (hbt_slow_res_fast, 2.97 V). The 1 pF on QM's collector sets the loop's
dominant pole. In a study run of the regulator without it, the impedance peaked at 6.6 kΩ near
130 MHz, a sign of little phase margin. In the sign-off run Q2's base current ranges from 77 µA
drawn (hbt_slow_res_fast, 2.97 V) to 128 µA pushed in (slow, 3.63 V) at the centre segment.

VCE1 in the sign-off run lies between 1.287 V (fast, 2.97 V) and 1.359 V (slow, 3.63 V). In the
core study at 17 mA it lies between 1.276 and 1.346 V, at the corner's own temperature.

Reference path
--------------

At 17 mA the slow corner needs I_REF of about 0.71 mA, and node A sits near 1.7 V, so the 1 kΩ
takes the mirror's output to about 2.4 V at 2.97 V. The mirror into node A is therefore a wide,
short hv PMOS (20 output units of 40/0.5 µm) with a ratio of 1:10, which also halves the DAC
output's share of the overhead. In a separate run of benches/core/sp_bias.sp at slow and 2.97 V,
trimmed to 17 mA at 27 °C and then run at each temperature, the output units of pna sit well in
saturation:

.. list-table::
   :header-rows: 1

   * - temperature
     - VCC − V(NO)
     - VDS − VDSAT of pna
   * - −40 °C
     - 0.594 V
     - 0.464 V
   * - 27 °C
     - 0.591 V
     - 0.434 V
   * - 125 °C
     - 0.589 V
     - 0.392 V

In the same run at −40 °C every other hv MOS device of the cell that carries a mirrored or
cascoded current has at least 0.42 V between VDS and VDSAT (mpv 0.42 V, the cascodes 0.72 V and
more). The exceptions are meant to be out of saturation: the start-up's kill leg pulls its node to
the supply and the switch mk holds the start-up gate at ground. At 20 mA the pna margin falls to 0.12 V at 125 °C
(core study). In a study run at 21 mA, at slow, 2.97 V and 125 °C, the mirror's output came within
0.27 V of the supply and the VBB regulator ran out of source current, so 20 mA is the most that
this path delivers.

Reference slope
---------------

The loop alone drifts by about +10 to +12 % at −40 °C and −9 to −12 % at 125 °C at fixed I_REF
(span run), equally at all supplies. The reference cancels it with a sum of I_PTAT and half the
CTAT current, whose share was set by simulating the whole cell. At the centre segment the cell
drifts by 2.04 % at most from −40 to 125 °C (hold.drift_pct in the sign-off run, fast at 2.97 V),
against 1.99 % before the change of target and VBB. The share that minimised the worst drift at
the centre segment leaves about 2.5 % in a study of the trimmed cell, where every corner is moved
to 17 mA; the ic_hold row (5 %) is judged on the trimmed cell with the DAC.

.. list-table::
   :header-rows: 1

   * - corner
     - 2.97 V
     - 3.3 V
     - 3.63 V
   * - typ
     - 1.70 %
     - 1.56 %
     - 1.47 %
   * - slow
     - 1.72 %
     - 1.87 %
     - 2.02 %
   * - fast
     - 2.04 %
     - 1.91 %
     - 1.86 %
   * - hbt_fast_res_slow
     - 1.65 %
     - 1.53 %
     - 1.49 %
   * - hbt_slow_res_fast
     - 1.17 %
     - 1.33 %
     - 1.48 %

Current budget
--------------

Branch currents at typ, 3.3 V and 27 °C, from the node voltages across the cell's resistors (a
separate run of benches/bias/dc.sp; tests/test_bias.py checks the same decomposition against the
supply current):

.. list-table::
   :header-rows: 1

   * - branch
     - current
     - share of I_C (17.0 mA)
   * - PTAT core, DAC input, cascode bias, start-up kill, CTAT stack, QM's load (eight units)
     - 165 µA
     - 0.97 %
   * - VBB regulator source (twelve units)
     - 247 µA
     - 1.45 %
   * - CTAT branch and its half copy
     - 18 µA
     - 0.10 %
   * - DAC output
     - 39 µA
     - 0.23 %
   * - reference into node A
     - 404 µA
     - 2.38 %
   * - sum / supply current
     - 873 µA / 870 µA
     - 5.12 %

Q1's base current (through QB1) and Q2's base current are drawn from the regulator's source and
are inside its 247 µA. The overhead row (bias_overhead, at most 10 %) holds on the schematic at
every corner and supply: 3.07 % (hbt_fast_res_slow, 3.63 V) to 8.16 % (hbt_slow_res_fast,
2.97 V) at the centre segment in the sign-off run, and at most 7.96 % when every corner is
trimmed to 17 mA (core study, hbt_slow_res_fast at 3.3 V and 125 °C).

Device stress
-------------

From the sign-off run (juro.post.dc on every operating point, with Q2 exempt from stress_vce as
the row says; the largest VCE inside the cell was read by running juro.post.dc again on the same
folders with Q1 exempt as well):

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - where
   * - stress_vce, at most 1.4 V
     - 1.359 V
     - Q1 at slow, 3.63 V; inside the cell 1.29 V on QB1
   * - stress_vcb, at most 3.8 V
     - 1.462 V
     - Q2 at slow, 3.63 V
   * - stress_lv, at most 1.32 V
     - not measured
     - the cell holds no sg13_lv device until the DAC switches

Start-up
--------

The startup bench ramps VCC and the core's supply from 0 V in 10 ns and in 10 µs and reads Q1's
current 5 µs after the ramp ends. The sign-off run covers −40 °C (fast and hbt_fast_res_slow) and
125 °C (slow and hbt_slow_res_fast) at 2.97 and 3.63 V, and typ at 27 °C. The largest difference
from the operating point is 0.0012 % (hbt_fast_res_slow, 3.63 V), against the row's 2 %. The 1 pF
between VCC and the PTAT mirror's gates keeps those gates at VCC during a fast ramp. The
transients need Gear integration, the KLU solver and a 1 ns step limit: with the default solver
or longer steps the solver stopped at a time step too small in the HBT model at some corners
while the loop snaps on.

Span of the trim DAC
--------------------

The span run finds, at each corner and supply, the factor by which I_REF must move from its
centre value to bring Q1 to 17 mA at 27 °C, and feeds a copy of the loop with 1.70 times the
cell's own reference current to find Q1's current at the top of the DAC:

.. list-table::
   :header-rows: 1

   * - corner
     - I_C at the centre code, 27 °C
     - factor at 2.97 / 3.3 / 3.63 V
     - I_C at 1.70 times the centre, largest of −40, 27 and 125 °C
   * - typ
     - 16.8 to 17.2 mA
     - 1.019 / 0.999 / 0.978
     - 24.2 mA
   * - slow
     - 12.3 to 12.6 mA
     - 1.654 / 1.623 / 1.592
     - 18.0 mA
   * - fast
     - 23.7 to 24.4 mA
     - 0.585 / 0.573 / 0.558
     - 34.0 mA (125 °C, 3.63 V)
   * - hbt_fast_res_slow
     - 20.4 to 21.0 mA
     - 0.744 / 0.728 / 0.710
     - 29.3 mA
   * - hbt_slow_res_fast
     - 14.5 to 14.9 mA
     - 1.274 / 1.251 / 1.227
     - 21.2 mA

The DAC must therefore move I_REF from 0.558 to 1.654 of its centre value, a ratio of 2.96 to 1,
before margin. The next part builds it to span about 0.53 to 1.70, so that the slow corner keeps
3 % above its need and the fast corner stays 1 mA under ICMAX at every code. The local exponent of
the loop at the target lies between 0.625 and 0.640.

Not done yet
------------

- The trim DAC, its trim bench, the hold figure after trimming and the faults mirror_halved and
  trim_bits_reversed come with the next part.
- stress_lv cannot be judged until the DAC brings sg13_lv devices into the cell.
- The cell has no layout yet. Its placement description places the primitives on a coarse grid
  without routes, only so that the netlister writes the schematic.
- Gmax at 160 GHz has 0.01 dB of margin at 17 mA on the schematic. The unit core's own benches
  will judge it after extraction.
