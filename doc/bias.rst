Bias cell
=========

juro_bias sets the collector current of the core's common-emitter device Q1 and holds it over
corners, supply and temperature. It also makes VBB, the base voltage of the common-base device
Q2. This note covers the three-HBT loop, the reference with its start-up, the VBB regulator, the
reference path into node A, the choice of the core current, the 6-bit trim DAC, and the layout,
whose rc extraction is what signoff/bias.toml judges.

Every bench of the bias configuration drives the stacked core pair, as the unit core will: Q1
and Q2 are kit npn13G2 devices with ten emitters, Q2's base is fed from VBB through RBB = 200 Ω
(rppd), and Q2's collector is fed from the supply under test through the bench's bias tee. Q2's
reverse base current therefore reaches the VBB regulator in every run, and the dc bench prints
VCE1 (``vce1_v``).

The figures of the design sections below come from these runs, all on the schematic and on
commit 8b93dc3, before the cell was assembled. The section on the extracted cell names its own
runs.

- the sign-off run, ``signoff run signoff/bias.toml`` (benches dc, hold, startup and trim at five
  corners and 2.97, 3.3 and 3.63 V, trim and mirror in 30 fixed-seed mismatch samples at typ, and
  the faults), called *the sign-off run*;
- the span run, ``signoff sim signoff/bias.toml span --schematic --at vdd=2.97,3.3,3.63``;
- the VBB run, ``signoff sim signoff/bias.toml vbb --schematic --at vdd=2.97,3.63``;
- the core study, ``python3 benches/core/bias_study.py OUT fb=6k:300f+rret=22 --targets 17m``,
  which feeds the core of benches/core/sp_bias.sp from juro_bias, trims it with the cell's own
  DAC and search at 27 °C and runs the S-parameters at the corner's temperature.

The choice of the target and the sizing of the DAC came first, on commit be979c2, where the DAC
was still one rppd segment. Its tables below (the candidate targets and the span) name that
commit: the core study then replaced the segment by one rppd whose length it searched, and the
span run held the cell at that segment.

Core current
------------

The target is **17 mA** of Q1 collector current at 27 °C. It is the highest current for which the
trim DAC can reach the target at the slow corner without any code taking Q1 past NPN13G2_ICMAX
(3.5 mA per emitter, 35 mA) at the fast corner.

The two limits pull in opposite directions. The slow corner at 2.97 V needs 1.65 times the
centre I_REF to reach the target, while at the same code the fast corner carries about twice the
slow corner's current (span run, table below). With the top of the DAC at 1.70 times the centre
I_REF, which leaves 3 % for steps and mismatch above the slow corner's need, Q1 reaches 34.0 mA at
the fast corner, 3.63 V and 125 °C. Scaled to a target of 18 mA, the same top gives about 36 mA. A
higher target needs a clamp on the top codes that depends on the HBT corner, and none was found.

The core study on commit be979c2 gives the RF rows at each candidate target, with the stabilising
network of the unit core's RF study (6 kΩ with 300 fF from RFOUT to Q1's base, and 22 Ω across the
3 pH return) and the cell's own VBB. K and mu are the minimum from 1 to 300 GHz at the fast HBT
corners, Gmax is MAG or MSG at 160 GHz at the slow HBT corners (hsrf is hbt_slow_res_fast, hfrs is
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
margin left for extraction. With the DAC in place and the cell trimmed by its own code, the core
study on this commit gives at 17 mA: Gmax at least 8.00 dB (hbt_slow_res_fast, 3.63 V), K at least
1.041 (hbt_fast_res_slow, 2.97 V) and mu at least 1.008, isolation at 160 GHz at least 36.7 dB, and
Q2 at most 58 K above ambient. 20 mA would buy 0.12 dB, and it is also the most that the reference
path delivers with its mirror in saturation (0.12 V above the knee at slow, 2.97 V and 125 °C). The
ideal-bias study of the network (benches/core/study.py) found that Gmax at the slow corners needs
VCE1 of about 1.35 V at 125 °C and 3.63 V, which sets the level of VBB below.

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
   * - trim DAC
     - QDI with 9.4 kΩ, QDO (4 emitters) over seven parallel rppd legs to ground, six of them
       switched by sg13_lv_nmos units on TRIM[5:0], hv NMOS cascode mnd
     - I_DAC = 104 µA at code 23 (typ); see Trim DAC below
   * - mirror into node A
     - hv PMOS pna, pattern BBABBBBABBBBABBBBABBBBABB of 36/0.5 µm units (1:4), then the 1 kΩ
     - I_REF = 4 × I_DAC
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

From the VBB run, at the trimmed code, with the core pair, CBB and its 3 pH return on VBB:

.. list-table::
   :header-rows: 1

   * - quantity
     - over corners at 2.97 and 3.63 V
   * - impedance at 1 kHz
     - 0.55 to 9.3 Ω (slow, 2.97 V)
   * - highest impedance, near 30 to 50 MHz
     - 454 to 1700 Ω (slow, 2.97 V), the follower's own 1/gm above the loop's bandwidth
   * - shift for 100 µA pushed in, 390 ns after the edge
     - at most 0.69 mV
   * - spike at the 1 ns edge
     - at most 123 mV, then a recovery without ringing

The impedance is highest at the slow corner and 2.97 V, where the core's base currents take most
of the source's current and leave mps the least. The span run, at code 32, adds 50 µA drawn and
400 µA pushed in on top of the core pair: VBB moves by at most −0.26 mV and +0.8 mV. The 1 pF on
QM's collector sets the loop's dominant pole. In a study run of the regulator without it, the
impedance peaked at 6.6 kΩ near 130 MHz, a sign of little phase margin. In the sign-off run Q2's
base current ranges from 115 µA drawn (slow, 2.97 V) to 114 µA pushed in (slow, 3.63 V) at the
trimmed code.

VCE1 in the sign-off run lies between 1.276 V (slow, 2.97 V) and 1.347 V (hbt_slow_res_fast,
3.63 V), at the trimmed code and the corner's own temperature.

Reference path
--------------

At 17 mA the slow corner needs I_REF of about 0.71 mA, and node A sits near 1.7 V, so the 1 kΩ
takes the mirror's output to about 2.4 V at 2.97 V. The mirror into node A is therefore a wide,
short hv PMOS with 20 output units of 40/0.5 µm. On commit be979c2 it had a ratio of 1:10; the
DAC runs it at 1:4 with the same number of output units, now 36 µm wide (see Trim DAC and
Layout). In a separate run of
benches/core/sp_bias.sp on commit be979c2, at slow and 2.97 V, trimmed to 17 mA at 27 °C and then
run at each temperature, the output units of pna sit well in saturation:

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

The core study on this commit, with the 1:4 mirror and the DAC, gives at least 0.40 V between VDS
and VDSAT of pna at slow, 2.97 V and 125 °C. In the run of commit be979c2 at −40 °C every other hv
MOS device of the cell that carries a mirrored or cascoded current has at least 0.42 V between VDS
and VDSAT (mpv 0.42 V, the cascodes 0.72 V and more). The exceptions are meant to be out of
saturation: the start-up's kill leg pulls its node to the supply and the switch mk holds the start-
up gate at ground. At 20 mA the pna margin falls to 0.12 V at 125 °C (core study). In a study run
at 21 mA, at slow, 2.97 V and 125 °C, the mirror's output came within 0.27 V of the supply and the
VBB regulator ran out of source current, so 20 mA is the most that this path delivers.

Reference slope
---------------

The loop alone drifts by about +10 to +12 % at −40 °C and −9 to −12 % at 125 °C at fixed I_REF
(span run), equally at all supplies. The reference cancels it with a sum of I_PTAT and half the
CTAT current, whose share was set by simulating the whole cell. On commit be979c2, at the centre
segment, the cell drifted by 2.04 % at most from −40 to 125 °C (hold.drift_pct of that sign-off
run, fast at 2.97 V), against 1.99 % before the change of target and VBB. The table below is from
that run. With the DAC, every corner is trimmed to 17 mA and the drift from the 27 °C current is
at most 2.62 % (hold.drift_pct in this commit's sign-off run); the error against the target is
in Trimmed code and hold.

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

Trim DAC
--------

The DAC sets the conductance from the emitter of QDO to ground, and so the current that the
degenerated output device QDO passes to the mirror into node A. Seven rppd legs run in parallel
from QDO's emitter, each made of one unit segment (0.5 × 27.67 µm, 14.4 kΩ) in series and in
parallel, and each ends in sg13_lv_nmos switch units (0.5/0.13 µm) at its grounded end. The base
leg is always on, through switch units whose gates sit on VDD12.

.. list-table:: Legs of the trim DAC
   :header-rows: 1

   * - leg
     - rppd segments
     - conductance, in units of the LSB leg
     - switch units
     - gate
   * - base
     - 3 in parallel, 0.5 × 30.22 µm
     - 22
     - 22
     - VDD12
   * - bit 0
     - 8 in series
     - 1
     - 1
     - TRIM[0]
   * - bit 1
     - 4 in series
     - 2
     - 2
     - TRIM[1]
   * - bit 2
     - 2 in series
     - 4
     - 4
     - TRIM[2]
   * - bit 3
     - 1
     - 8
     - 8
     - TRIM[3]
   * - bit 4
     - 2 in parallel
     - 16
     - 16
     - TRIM[4]
   * - bit 5
     - 4 in parallel
     - 32
     - 32
     - TRIM[5]

We chose a binary DAC of parallel legs for three reasons:

- Every switch has its source on ground and sees at most the 1.2 V of its gate, so the lv
  devices stay within row stress_lv (1.2 V in the sign-off run).
- Each bit is built from the same unit segment, and its switch from units scaled with its
  conductance, so the on-resistance is the same share of every leg (1.2 to 1.6 % from −40 to
  125 °C at typ). Its spread over
  corners and temperature then scales every leg alike and cannot reorder the codes.
- The MSB transition is the only place where mismatch could make the code fall. There the four
  parallel segments of bit 5 (55 µm² of rppd) meet the sum of the smaller legs, and the smallest
  step in any of the 30 mismatch samples is still 0.59 % of I_C.

A linear conductance DAC gives its largest relative step at code 0, where the base leg alone
carries the current. The base leg (22 units) was chosen so that this step stays below the
specification's 3 % at the slow corner (2.76 % in the sign-off run) while the range reaches the
slow corner's need at the top and the fast corner's at the bottom. To keep the DAC's resistors
short, the degeneration was lowered to about 0.25 V, the DAC runs at a quarter of I_REF through a
1:4 mirror into node A, and QDO has four emitters, so that it runs at the density of QDI.

The trim search is in benches/bias/trim_search.inc, which every bench of the cell includes. It
sweeps all 64 codes at 27 °C, keeps the code whose current lies nearest the target, and writes
that code back before the bench goes on at the corner's own temperature. The target, 17 mA, is set
there once. The trim bench reads its curve of all 64 codes at 27 °C from this same sweep rather
than sweeping the codes a second time. The search first moved the code by successive
approximation from the top bit, with one operating point per step. On the extracted cell some of
those operating points failed to converge, while the sweep starts each point from its neighbour's
solution. On the schematic both searches chose the same code at every corner and supply.

Trim curve
~~~~~~~~~~

Q1's collector current at 3.3 V and 27 °C against the code (trim bench in the sign-off run):

.. list-table::
   :header-rows: 1

   * - code
     - 0
     - 8
     - 16
     - 24
     - 32
     - 40
     - 48
     - 56
     - 63
   * - typ
     - 11.30
     - 13.51
     - 15.41
     - 17.10
     - 18.63
     - 20.04
     - 21.34
     - 22.56
     - 23.57
   * - slow
     - 8.14
     - 9.80
     - 11.24
     - 12.52
     - 13.69
     - 14.76
     - 15.76
     - 16.70
     - 17.47
   * - fast
     - 16.20
     - 19.24
     - 21.85
     - 24.15
     - 26.22
     - 28.12
     - 29.88
     - 31.51
     - 32.85
   * - hbt_fast_res_slow
     - 13.86
     - 16.52
     - 18.79
     - 20.79
     - 22.59
     - 24.24
     - 25.76
     - 27.17
     - 28.33
   * - hbt_slow_res_fast
     - 9.65
     - 11.59
     - 13.28
     - 14.78
     - 16.16
     - 17.42
     - 18.60
     - 19.71
     - 20.63

All currents are in mA. The range rows, judged from the centre code 32, hold at every corner and
supply: at least 38.1 % down (fast, 3.63 V) and 25.2 % up (fast, 2.97 V). The largest step is
2.76 % (slow, 2.97 V, from code 0 to 1). tests/test_post_trim.py compares the first step at typ
with a hand calculation from the segment values, the degeneration and the loop exponent.

Largest current
~~~~~~~~~~~~~~~

The trim bench prints the largest I_C over all 64 codes at 27 °C and of the top code at −40 and
125 °C (ic_max_ma). The largest of the three supplies, always at 3.63 V, is:

.. list-table::
   :header-rows: 1

   * - corner
     - largest I_C
     - per emitter
   * - typ
     - 24.1 mA
     - 2.41 mA
   * - slow
     - 18.1 mA
     - 1.81 mA
   * - fast
     - 33.8 mA (125 °C)
     - 3.38 mA
   * - hbt_fast_res_slow
     - 29.1 mA
     - 2.91 mA
   * - hbt_slow_res_fast
     - 21.4 mA
     - 2.14 mA

No code at any corner takes Q1 past NPN13G2_ICMAX (3.5 mA per emitter), with 3.4 % to spare at
the fast corner. The top of the DAC is not clamped: its span is placed so that the slow corner
keeps 1 to 2 codes above its need.

Trimmed code and hold
~~~~~~~~~~~~~~~~~~~~~

The code that the search chose and the largest error against 17 mA from −40 to 125 °C (row
ic_hold, at most 5 %), from the hold bench in the sign-off run:

.. list-table::
   :header-rows: 1

   * - corner
     - 2.97 V
     - 3.3 V
     - 3.63 V
   * - typ
     - 25: 1.72 %
     - 24: 1.63 %
     - 22: 0.68 %
   * - slow
     - 61: 2.59 %
     - 59: 2.60 %
     - 57: 2.55 %
   * - fast
     - 3: 3.13 %
     - 2: 2.47 %
     - 1: 1.94 %
   * - hbt_fast_res_slow
     - 10: 1.45 %
     - 10: 2.99 %
     - 9: 3.06 %
   * - hbt_slow_res_fast
     - 39: 2.14 %
     - 37: 1.60 %
     - 36: 1.98 %

The error is the sum of the drift of the trimmed cell and the trimming error, which is at most
half a step (1.3 % near code 0). The worst, 3.13 %, is at the fast corner, where the code sits near
the bottom of the range and the steps are largest. tests/test_post_hold.py checks the hold figure
at typ and 3.3 V against the trim bench of the same run, a second simulation: the code chosen is
the one nearest the target in the trim bench's table, at the same current.

Overhead at the trimmed code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the dc bench in the sign-off run (row bias_overhead, at most 10 %):

.. list-table::
   :header-rows: 1

   * - corner
     - 2.97 V
     - 3.3 V
     - 3.63 V
   * - typ
     - 5.46 %
     - 5.46 %
     - 5.43 %
   * - slow
     - 8.20 %
     - 8.18 %
     - 8.09 %
   * - fast
     - 3.75 %
     - 3.75 %
     - 3.72 %
   * - hbt_fast_res_slow
     - 3.40 %
     - 3.38 %
     - 3.35 %
   * - hbt_slow_res_fast
     - 8.56 %
     - 8.56 %
     - 8.48 %

Monte Carlo
~~~~~~~~~~~

The trim and mirror benches run in 30 fixed-seed mismatch samples at typ (sign-off run):

- The code stays monotonic in every sample (row trim_monotonic). The smallest step in any sample
  is 0.59 %, the largest 2.69 %, and the ranges are at least 38.6 % down and 25.9 % up.
- The mismatch of the loop's VBEs moves I_C a long way at a fixed code: 18.51 mA mean and
  1.47 mA standard deviation (7.8 %) at code 32. The search trims it out at typ, where the chosen
  codes span 12 to 40, but the DAC keeps only about two codes of margin at the slow and fast
  corners. A sample more than about 1 % off at those corners would not trim to the target. The
  specification runs mismatch at typ only, so no row sees this, and it is a limit of the design.
- The mirror into node A (stretch row mirror_matching) has a mean ratio error of +2.71 % and a
  standard deviation of 0.71 %. The mean comes from the unequal VDS of its input and output units,
  and the row's figure is 4.83 % against 3 %, unmet. The PTAT mirror's DAC input leg and the CTAT
  mirror measure 0.59 % and 1.01 % standard deviation.

The mirror bench (juro.post.mirror) finds the units of each mirror by their gate and drain nets,
so that it reads the schematic and the flat extracted netlist alike, although Magic renumbers the
devices. Nets are compared in lowercase, with Magic's rc pieces (NET__*) joined to their net and
the hierarchy written with underscores (the schematic's xref.pc is xref_pc in the extraction). A
unit that Magic writes source first is read the other way round. The bench fails when a unit count
differs from the table, and each figure is 100 (measured ratio / ideal ratio − 1).

.. list-table:: Mirrors of the mirror bench
   :header-rows: 1

   * - figure
     - gate
     - input units
     - output units
     - ideal ratio
   * - ratio_error_pct
     - PN
     - 5 on PN
     - 20 on NO
     - 4
   * - ptat_ratio_error_pct
     - PG
     - 2 on PG
     - 2 on DIN
     - 1
   * - ctat_ratio_error_pct
     - xref_pc
     - 2 on xref_pc
     - 1 on DIN
     - 0.5

Faults
~~~~~~

Both faults of the bias cell run in the sign-off run, on the schematic:

- mirror_halved (tests/faults/mirror_halved.patch, the mirror into node A at 1:2) fails ic_hold at
  typ, slow and hbt_slow_res_fast at every supply, up to 34.6 % (slow, 2.97 V), where the top code
  cannot make up the lost half. At fast and hbt_fast_res_slow it is trimmed back and holds within
  5 %, so it is not caught there, as finding 10 of the review expected.
- trim_bits_reversed (tests/faults/trim_bits_reversed.patch, TRIM[0] on the largest leg) fails
  trim_monotonic in all 30 samples.

Current budget
--------------

Branch currents at typ, 3.3 V and 27 °C at the trimmed code 23, from the node voltages across the
cell's resistors (the dc bench in the sign-off run; tests/test_bias.py checks the same
decomposition against the supply current):

.. list-table::
   :header-rows: 1

   * - branch
     - current
     - share of I_C (16.9 mA)
   * - PTAT core, DAC input, cascode bias, start-up kill, CTAT stack, QM's load (eight units)
     - 165 µA
     - 0.98 %
   * - VBB regulator source (twelve units)
     - 247 µA
     - 1.46 %
   * - CTAT branch and its half copy
     - 18 µA
     - 0.10 %
   * - DAC output
     - 98 µA
     - 0.58 %
   * - reference into node A
     - 400 µA
     - 2.37 %
   * - sum / supply current
     - 928 µA / 924 µA
     - 5.47 %

Q1's base current (through QB1) and Q2's base current are drawn from the regulator's source and
are inside its 247 µA. The DAC output is the node voltage across the legs of code 23 without
their switches, so it reads about 1.3 % low. Over corners and supplies the overhead row holds at
the trimmed code, from 3.35 % to 8.56 % (Overhead at the trimmed code).

Device stress
-------------

From the dc bench at the trimmed code in the sign-off run (juro.post.dc on every operating point,
with Q2 exempt from stress_vce as the row says; the largest VCE inside the cell was read by running
juro.post.dc again on the same folders with Q1 exempt as well):

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - where
   * - stress_vce, at most 1.4 V
     - 1.347 V
     - Q1 at hbt_slow_res_fast, 3.63 V; inside the cell 1.30 V on QB1
   * - stress_vcb, at most 3.8 V
     - 1.465 V
     - Q2 at slow, 3.63 V
   * - stress_lv, at most 1.32 V
     - 1.20 V
     - the gates of the DAC's switches, which see VDD12

Start-up
--------

The startup bench ramps VCC and the core's supply from 0 V in 10 ns and in 10 µs and reads Q1's
current 5 µs after the ramp ends. The sign-off run covers −40 °C (fast and hbt_fast_res_slow) and
125 °C (slow and hbt_slow_res_fast) at 2.97 and 3.63 V, and typ at 27 °C. The largest difference
from the operating point at the trimmed code is 0.001 % (fast, 2.97 V), against the row's 2 %. The
1 pF between VCC and the PTAT mirror's gates keeps those gates at VCC during a fast ramp. The
transients need Gear integration, the KLU solver, a relative tolerance of 1e-4, 1 fF from every
node to ground and a 1 ns step limit on the fast ramp: without them the solver stopped at a time
step too small in the HBT model at some corners while the loop snaps on. For the extracted cell
the tolerance was tightened, and each transient now starts from its operating point with both
supplies at 0 V instead of from an all-zero state (uic): with uic the fast ramp stopped that way at
a different corner in each of three extractions. The bench selects KLU in its control block just before
each transient, because on the extracted cell KLU failed the trim search's operating points.

Both ramps also run with a truncation-error tolerance of 1 (trtol; ngspice's default is 7). With
7, the fast ramp at slow, 3.63 V stopped in 6 of 11 extractions of the same layout, each time in
the same way: the solver took one 0.29 ns step from 9.03 to 9.32 ns, and no step from that point
converged, down to 1.25e-21 s, in QDI (the DAC's input diode, whose base was at 0.55 V). Runs
that passed reached 9.32 ns in steps of 0.05 to 0.21 ns. With trtol=1 the fast ramp ran to its end
in all 11: the five extractions of the clean-clone runs at all ten corner and supply points, and
six further extractions (``signoff run signoff/bias.toml --only pex``, run six times) at the three
125 °C points slow 2.97 V, slow 3.63 V and hbt_slow_res_fast 3.63 V. These 68 runs ran the bench's
trim search and its fast ramp only, outside signoff, and the largest difference they gave is
0.0007 %. A twelfth extraction, in ``signoff sim signoff/bias.toml startup`` with both ramps, met
the row at all ten points, 0.00068 % at worst (fast, 3.63 V). Magic names and orders the extracted
nets differently from run to run, which is why one layout gives different extractions. Twelve
extractions that pass do not prove that every extraction will.

Span of the trim DAC
--------------------

The span run on commit be979c2 found, at each corner and supply, the factor by which I_REF must
move from its centre value to bring Q1 to 17 mA at 27 °C, and fed a copy of the loop with 1.70
times the cell's own reference current to find Q1's current at the top of the DAC. The DAC was
sized from this table:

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
before margin. The local exponent of the loop at the target lies between 0.625 and 0.640. The
span bench now holds the cell at code 32.

Layout
------

juro_bias is assembled from three sub-cells, each laid out whole by the compiler inside its own
substrate ring, DRC and LVS clean on its own and extracted with wire resistance in the
primitives release run (``signoff run signoff/primitives.toml --release --out
build/signoff/primitives_release``, on the commit that assembled the cell):

.. list-table::
   :header-rows: 1

   * - sub-cell
     - contents
     - size
     - devices
     - wiring
   * - juro_bias_ref
     - PTAT core, cascode bias, start-up, CTAT branch, the PTAT and CTAT mirrors and the mirror
       into node A
     - 134.3 × 76.7 µm
     - 97
     - 515 fF
   * - juro_bias_dac
     - QDI with its degeneration, QDO, the cascode mnd, the seven legs and their switches
     - 61.8 × 79.5 µm
     - 133
     - 355 fF
   * - juro_bias_loop
     - QB1 to QB3, RB, the 200 fF at node A, the 1 kΩ, and the VBB regulator
     - 108.1 × 59.2 µm
     - 75
     - 270 fF

The ports sit on the sides that face each other: the reference cell's DIN, VCAS and PN on its
bottom edge above the DAC, its NO, PG and K on its right edge towards the loop, and the loop's
VBB and BASE on its right edge towards the core. Matching is placed as follows:

- QA and QB stand side by side in the same orientation, with R_PTAT next to QB's emitter on a
  1.6 µm wire. R_PTAT returns to QA's emitter on its own 3 µm wire. The PMOS mirrors keep their
  common-centroid rows whole.
- The DAC's seven legs stand in one row with the large legs in the middle, each with its dummies,
  and each leg's switch units sit at its grounded end. DEO runs on a 2 µm Metal3 trunk over the
  legs, and QDI's degeneration returns to the switch sources on its own 2 µm wire.
- QB1 to QB3 stand side by side with the 200 fF next to QB2. QB1's emitter reaches RB on 1.4 µm
  Metal2 and Metal1, RB reaches BASE on 0.8 µm Metal2, and VBB runs on a 1 µm Metal3 trunk.

The mirror into node A now has 36 µm units (20 output units, 720 µm in all), where the schematic
had 40 µm: the kit's latch-up rule LU.a wants every point of P+ Activ within 20 µm of a well tie,
and a 40 µm unit is too tall for ties at both ends. Units taller than 18 µm get a second tie under
their pads, joined to the first past the row's end.

Assembly
~~~~~~~~

juro_bias places the three sub-cells and routes between them (placements/juro_bias.toml). The
reference sits top left with the loop to its right, so that VBB and BASE leave on the right side,
towards Q1 and Q2, and the DAC sits under the reference, so that TRIM[5:0] and VDD12 leave on the
bottom side. The cell measures 248.3 × 164.2 µm (40,764 µm²). The lower right quarter under the
loop stays empty, because the loop is much wider than the DAC.

- A 6.8 µm channel between reference and DAC carries DIN, PN and VCAS on three Metal3 tracks at
  2 µm pitch, with Metal2 drops from the reference and Metal4 or Metal2 drops onto the DAC.
- A 6 µm channel between reference and loop carries K and PG on Metal2 drops. NO crosses it
  straight on 3.5 µm Metal4, between two pins that face each other (see Reference path wiring).
- VCC runs from the reference's 3 µm TopMetal1 pin over the loop on TopMetal1 and drops on Metal2
  to the loop's VCC pin.
- The sub-cells' rings are strapped on 2 µm Metal1 across both channels, twice each, so GND is
  one net in metal and not only through the substrate. The GND label sits on the reference's ring.

.. list-table:: Ports of juro_bias
   :header-rows: 1

   * - port
     - side
     - metal
     - width
   * - VCC
     - top
     - TopMetal1
     - 3.0 µm
   * - GND
     - every side (the sub-cells' rings)
     - Metal1
     - 0.6 µm
   * - VBB
     - right
     - Metal3
     - 1.0 µm
   * - BASE
     - right
     - Metal2
     - 0.8 µm
   * - TRIM[0]
     - bottom
     - Metal2
     - 0.3 µm
   * - TRIM[1] to TRIM[5], VDD12
     - bottom
     - Metal4
     - 0.55 µm

The compiler reaches a placed cell's port at the pin that the cell brings to its edge. The rings
have no edge pin, so each strap names a waypoint in the channel, and the compiler takes the ring
side nearest it.

Reference path wiring
~~~~~~~~~~~~~~~~~~~~~

At the top code, at slow, 2.97 V and 27 °C, I_REF is about 0.95 mA and the output units of pna
and pna2 have only about 0.14 V of VSD left. Every millivolt lost in the wiring of VCC to their
sources, or of NO from their drains to the 1 kΩ, then costs collector current, and the row
trim_ceiling (22.5 mA) was missed on the extraction. We read the drops from an operating point of
the extracted juro_bias at that corner, with TRIM[6:0] at 1.2 V and the core pair, and the current
from ``signoff sim signoff/bias.toml trim --corner slow --at vdd=2.97 --samples 0``.

.. list-table:: I_REF path on the extraction, slow, 2.97 V, 27 °C, top code
   :header-rows: 1

   * - quantity
     - before
     - now
   * - VCC port to the sources of the 40 output units
     - 17.4 to 18.5 mV
     - 1.4 to 1.9 mV
   * - output units' drains to the head of the 1 kΩ (NO)
     - 19.1 to 20.8 mV
     - 3.7 to 4.2 mV
   * - least VSD of an output unit
     - 0.129 V
     - 0.140 V
   * - Q1's current (ic_ceiling_ma)
     - 22.39 mA
     - 22.62 mA

Most of the old drop sat in a few places. VCC reached the source straps only through the well
ties and four 0.6 µm wires with one via on each level (12 mV in one step), and Magic put 18.3 Ω
between the junction of the two rows' NO wires and the head of the 1 kΩ, mostly in 1 µm Metal2, a
Metal4 to Metal2 stack and the head of the 2 µm segment, which held two vias. The layout now
differs as follows, with the same devices and values:

- VCC comes down over both rows on 6 µm TopMetal1 and enters each source strap through a via
  stack at its middle.
- pna and pna2 have 0.8 µm straps (``strap = 0.8``), so a stack on a strap holds two rows of vias
  and each strap drops half as much. Their straps reach 1.2 µm further down, and the reference is
  placed 1.2 µm lower, so that it grew at the bottom only.
- NO joins the two rows on 3.5 µm Metal4 near their right end and leaves the reference at the
  height of the loop's NO pin. From the rows' junction to the head of the 1 kΩ it has 2.5 Ω,
  1.6 Ω of it in the Metal1 landing and the head.
- The 1 kΩ is 4 × 15.135 µm (999.8 Ω as the compiler states it, against 1000.0 Ω for 2 × 7.445
  µm) and lies under ck. NO lands on its head on Metal1 and changes to Metal4 through a full via
  array beside it, because a stack on the head's contact bar holds a single column of vias.

Extracted cell against the schematic
------------------------------------

signoff/bias.toml judges the Magic extraction of juro_bias with wire resistance (``parasitics =
"rc"``): 305 devices, 2,672 wire resistors and 1.16 pF of wiring. Every bench now finds the trim
code in one sweep of the code, and the hold and trim benches sweep the temperature, so that each
point starts from its neighbour's solution. The dc, hold, trim and mirror benches also add 1 TΩ
from every node to ground (a few pA). It went in while some of the extraction's operating points
failed to converge, partly because of the floating dummy described below, and it is kept. The extracted figures below
come from the release run of this commit, ``signoff run signoff/bias.toml --release --out
build/signoff/bias_release``, and the schematic figures from ``signoff sim signoff/bias.toml BENCH
--schematic --at vdd=2.97,3.3,3.63`` for the hold, dc and trim benches and ``signoff sim
signoff/bias.toml mirror --schematic --samples 30``, on the same commit. Each pair is written
schematic / extraction.

.. list-table:: Schematic against extraction at the trimmed code
   :header-rows: 1

   * - corner
     - supply
     - code
     - I_C (mA)
     - ic_hold (%)
     - overhead (%)
   * - typ
     - 2.97 V
     - 25 / 25
     - 17.06 / 16.91
     - 1.72 / 0.69
     - 5.46 / 5.46
   * - typ
     - 3.3 V
     - 24 / 24
     - 17.09 / 16.94
     - 1.63 / 0.82
     - 5.46 / 5.46
   * - typ
     - 3.63 V
     - 22 / 23
     - 17.02 / 17.07
     - 0.68 / 1.09
     - 5.43 / 5.42
   * - slow
     - 2.97 V
     - 61 / 62
     - 16.75 / 16.65
     - 2.59 / 2.33
     - 8.20 / 8.21
   * - slow
     - 3.3 V
     - 59 / 60
     - 16.77 / 16.69
     - 2.60 / 2.37
     - 8.18 / 8.19
   * - slow
     - 3.63 V
     - 57 / 59
     - 16.90 / 16.92
     - 2.55 / 3.00
     - 8.09 / 8.11
   * - fast
     - 2.97 V
     - 3 / 3
     - 17.52 / 17.39
     - 3.13 / 2.37
     - 3.75 / 3.74
   * - fast
     - 3.3 V
     - 2 / 2
     - 17.44 / 17.31
     - 2.47 / 1.71
     - 3.75 / 3.74
   * - fast
     - 3.63 V
     - 1 / 2
     - 17.43 / 17.69
     - 1.94 / 3.47
     - 3.72 / 3.69
   * - hbt_fast_res_slow
     - 2.97 V
     - 10 / 11
     - 17.24 / 17.41
     - 1.45 / 2.47
     - 3.40 / 3.39
   * - hbt_fast_res_slow
     - 3.3 V
     - 10 / 10
     - 17.52 / 17.41
     - 2.99 / 2.34
     - 3.38 / 3.38
   * - hbt_fast_res_slow
     - 3.63 V
     - 9 / 9
     - 17.63 / 17.51
     - 3.06 / 2.38
     - 3.35 / 3.34
   * - hbt_slow_res_fast
     - 2.97 V
     - 39 / 40
     - 16.89 / 16.81
     - 2.14 / 2.00
     - 8.56 / 8.57
   * - hbt_slow_res_fast
     - 3.3 V
     - 37 / 39
     - 16.81 / 16.89
     - 1.60 / 2.44
     - 8.56 / 8.56
   * - hbt_slow_res_fast
     - 3.63 V
     - 36 / 37
     - 16.99 / 16.92
     - 1.98 / 1.87
     - 8.48 / 8.48

The trim search makes up for the extraction with at most two codes more. At a fixed code the
extracted cell gives about 1 % less I_C than the schematic (slow, 2.97 V, 27 °C: 17.08 against
17.26 mA at code 63, 13.39 against 13.53 mA at code 32). These figures come from two small decks
with the code held, one on the schematic and one on the extraction of the final sub-cells, run
with juro.spice.run before the floating dummy below was wired, which changes no DC current.
Scaling each group of wire resistors in that extraction down to 1 % of its value, one group at a
time, gave these shares at code 63:

.. list-table:: Where the extraction loses I_C at a fixed code
   :header-rows: 1

   * - wires
     - I_C regained
   * - BASE, from RB to the edge pin
     - 0.30 %
   * - the DAC's signal nets
     - 0.26 %
   * - resistors at the GND port
     - 0.20 %
   * - NE, from QB1's emitter to RB
     - 0.18 %
   * - R_PTAT's return, and QBE
     - 0.10 % each

The two shifts of two codes (slow at 3.63 V, hbt_slow_res_fast at 3.3 V) come from this 1 %:
near the top of the DAC the steps are 0.6 to 1 % of I_C, so it takes two of them there. The
extracted hold error lies between 0.69 and 3.47 % (fast, 3.63 V), against 0.68 to 3.13 % on the
schematic. The overhead moves by 0.03 % at most.

The first assembly lost far more. Its extraction at slow, 2.97 V and code 63 gave 16.51 mA, 4.3 %
below the schematic, and the slow corner ran out of codes (code 63 at all three supplies, 4.19 %
hold error at 2.97 V). Three returns were at fault, and each is now a Kelvin connection:

- The DAC's switch sources reached the ring through 0.3 to 0.4 µm wires and sat 5.2 to 5.9 mV
  above the GND port, while the return of QDI's degeneration sat at 0.38 mV. Against about
  224 mV across the legs this took 2.3 % off the DAC current. QDI's degeneration now returns to
  the switch sources on its own 2 µm wire, and the switch rows reach the ring on wide Metal3 and
  Metal1.
- R_PTAT returned to the ring through a long 0.4 µm wire and sat 1.34 mV above QA's emitter, out
  of a ΔVBE near 54 mV. It now returns to QA's emitter on its own 3 µm wire (0.31 mV), and the
  QBE wire is 1.6 µm wide.
- QB1's emitter reached RB on one 0.8 µm wire (8.8 Ω). It now lands on Metal1 through three via
  arrays (about 4.3 Ω).

The extraction also showed that the right dummy segment of QDI's degeneration was tied to
nothing but itself. LVS does not see this, because it drops shorted dummies, but the floating node
made the matrix singular, and the trim search's operating points fell back to slow transient
solutions or failed. The dummy is now routed to the ring, and no rppd in the extraction has both
ends on one net other than GND.

The other rows after extraction, from the same release run:

.. list-table::
   :header-rows: 1

   * - row
     - extraction
     - schematic
   * - trim_range_down
     - 38.0 % (fast, 3.63 V)
     - 38.1 %
   * - trim_range_up
     - 25.1 % (fast, 2.97 V)
     - 25.2 %
   * - trim_step
     - 2.77 % (slow, 2.97 V)
     - 2.76 %
   * - trim_monotonic
     - 1 in all 30 samples
     - 1 in all 30 samples
   * - stress_vcb
     - 1.467 V (slow, 3.63 V)
     - 1.465 V
   * - stress_vce
     - 1.345 V (hbt_slow_res_fast, 3.63 V)
     - 1.347 V
   * - stress_lv
     - 1.200 V
     - 1.200 V
   * - startup
     - 0.0007 % (fast, 3.63 V)
     - 0.001 %
   * - mirror_matching (stretch)
     - 5.45 %: mean 2.47 %, sigma 0.99 %
     - 4.83 %: mean 2.71 %, sigma 0.71 %

The mirror row comes from ``signoff sim signoff/bias.toml mirror --samples 30`` on the
extraction, because in the release run one sample's last operating point failed to converge and
the row went unmeasured; the bench now reaches the trimmed code by a sweep from code 0. The mirror
into node A keeps its systematic error from the unequal VDS of input and output, and its spread
grows after extraction. The PTAT and CTAT mirrors measure 0.57 % and 0.90 % standard deviation in
the extraction.

Not done yet
------------

- Gmax at 160 GHz has no margin at 17 mA on the schematic (8.00 dB). The unit core's own benches
  will judge it after extraction.
- The DAC covers the corners at typical mismatch only (see Monte Carlo).
- The stretch row mirror_matching is unmet, 5.45 % on the extraction against 3 %.
- About 1 % of I_C at a fixed code is still lost in wires after extraction, a third of it in the
  BASE wire, which is the loop's edge pin and cannot be widened from the description.
- The span and VBB study benches probe inner nets by their schematic names and run with
  ``--schematic`` only.
- NA carries I_REF too, from the N end of the 1 kΩ to QB2's collector, and Magic extracts no
  resistance in the wires to an npn13G2, so no extracted figure contains its drop. With Magic's
  sheet and via values it comes to about 26 Ω by hand, most of it in stacks of two vias at the
  1 kΩ's N end and at QB2's base and collector bars, or about 25 mV at the top code.
- The startup bench's fast ramp converged in 12 extractions with trtol=1 (see Start-up). Other
  extractions of the same layout may still differ, and no check covers every extraction.
