Design review
=============

The plan had one review before any design work, against the requirements and the locked
limits, with small ngspice decks on the kit's npn13G2 models and an ideal reference current. The
table below carries each finding with its failing case, the fix and the test or run that now
covers it. Where the part that covers a finding is not built yet, the row says so.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 6 22 16

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Q1 runs above BVCEO and the loop loses the current
     - fast and hbt_fast_res_slow at 3.63 V, with VBB tracking VCC: VCE1 = 1.815 V, Q1 carries
       13.6 mA at 27 °C and 15.6 mA at −40 °C with I_REF near zero, and QB1 reverses its base
       current at VCE 2.7 V
     - high
     - VBB from a supply-independent reference that tracks Q2's VBE, VCE1 held near 1.2 V, a sink
       for Q2's reverse base current, QB1 fed from a lower rail; rows stress_vce, stress_vcb and
       stress_lv
     - the bias cell's dc bench in ``signoff run signoff/bias.toml``, on the schematic, with Q2
       stacked on Q1 and fed from the supply under test, at the trimmed code: VCE1 at most
       1.347 V, VCE of every npn13G2 in the cell at most 1.30 V, VCB at most 1.465 V (Q2), and
       1.2 V on the DAC's lv switches. VBB comes from a shunt regulator that sinks Q2's reverse
       base current (up to 114 µA in that run), and the span study shows VBB rising by at most
       0.8 mV when 400 µA more is pushed in (doc/bias.rst)
   * - 2
     - The trim span was set on I_REF while the rows judge I_C
     - typical at 27 °C: ±24 % in I_REF gives −15 % / +13 % in I_C at 3.3 V
     - high
     - every trim figure is sized on I_C from the simulated transfer
     - the span study ``signoff sim signoff/bias.toml span --schematic --at
       vdd=2.97,3.3,3.63``: the local exponent at the 17 mA target is 0.625 to 0.640, and the
       DAC span is sized on I_C (0.558 to 1.654 of the centre I_REF for 17 mA). The trim bench
       covers all 64 codes
   * - 3
     - A 5-bit DAC with 3 % steps cannot cover the corner spread
     - slow at 3.3 V gives 8.6 mA at the centre code, the bcs pair 17.5 mA; 8.2 to 20.6 mA over
       corners and supplies
     - high
     - 6-bit DAC spanning 0.47 to 1.79 of the centre I_REF, trim search at 27 °C in every bench
     - the trim and hold benches in ``signoff run signoff/bias.toml``, on the schematic: the 6-bit
       DAC of parallel rppd legs spans 38 % down and 25 % up from code 32 at every corner and
       supply, its largest step is 2.76 % of I_C (slow, 2.97 V), it stays monotonic in all 30
       mismatch samples, and every corner and supply trims to within 3.13 % of 17 mA from −40 to
       125 °C (doc/bias.rst)
   * - 4
     - The temperature hold does not close while VCE1 follows VCC
     - typical at 3.63 V trimmed at 27 °C: +6.6 % at −40 °C and +8 % at 125 °C
     - high
     - fixed VCE1, one PTAT slope taken from the simulated loop
     - the span study shows the loop's drift at fixed I_REF equal at 2.97 and 3.63 V within
       0.3 %; the hold bench in ``signoff run signoff/bias.toml`` gives at most 2.04 % drift of
       the whole cell at its centre segment on commit be979c2, with VCE1 set by the cell's own
       VBB; with the DAC and the trim search, the hold bench gives at most 3.13 % against the
       target (fast, 2.97 V)
   * - 5
     - Gmax at 160 GHz is below 8 dB at the slow corner before extraction
     - slow at 2.97 V and 125 °C: MAG 7.8 dB at 12 mA, 8.5 dB at 16 mA
     - high
     - none found within the fixed topology; the design study maps the trade at all corners and
       the row follows the out-of-reach procedure if no candidate meets it
     - the core study (benches/core/bias_study.py, the core fed by juro_bias and trimmed at
       27 °C): at the 17 mA target Gmax at 160 GHz is 8.01 dB at worst (hbt_slow_res_fast,
       3.63 V, 125 °C) on the schematic with the stabilising network, 8.13 dB at 20 mA and
       7.75 dB at 14 mA (doc/bias.rst). The row itself waits for the unit core's sp bench and
       its extraction
   * - 6
     - K and mu fall below 1 across the band at the bcs corners
     - fast at −40 °C: K below 1 from 1 to 300 GHz, 0.18 at 300 GHz
     - high
     - a stabilising network inside the core, chosen by the design study; stability is never
       traded for gain
     - the network study (benches/core/study.py, ideal bias) and the core study with juro_bias:
       6 kΩ with 300 fF from RFOUT to Q1's base and 22 Ω across the 3 pH return give K of at least
       1.032 and mu of at least 1.008 from 1 to 300 GHz at every corner and supply, from 14 to
       20 mA, with rppd and cap_cmim only. The rows wait for the unit core's sp and ac2port
       benches
   * - 7
     - Row npn_scaling failed on the kit model itself at the first bias point
     - typical at VBE 0.85 V and VCE 1.5 V: Nx = 10 carries 5.8 % more than ten single emitters,
       because the thermal resistance scales as (4/Nx)^0.9
     - medium
     - the row measures at VBE 0.75 V and VCE 1.0 V
     - the values bench in the primitives sign-off: 0.166 % for juro_npn_x4 and 0.289 % for
       juro_npn_x10 after extraction; tests/test_values.py compares the x10 current and both
       figures with a hand calculation from the model's saturation current
   * - 8
     - The example frequency grid missed its own end points
     - ``sp dec 40 1g 300g`` stops at 298.5 GHz and never lands on 160 GHz
     - medium
     - grid fixed by count as ``sp lin 300 1g 300g``
     - juro.rf refuses a grid that holds no point at 1, 160 or 300 GHz (tests/test_rf.py), and the
       core's study decks use ``sp lin 300 1g 300g``. The sp bench of the unit core is not
       built yet
   * - 9
     - Nothing proved start-up of the self-biased reference
     - VCC ramp from 0 to 2.97 V at −40 °C: the reference has an exact zero-current solution
     - medium
     - a start-up circuit and a startup bench with 10 ns and 10 µs ramps, row startup
     - the startup bench in ``signoff run signoff/bias.toml``: 0.00036 % at worst over the
       −40 °C and 125 °C corners at 2.97 and 3.63 V, on the schematic
   * - 10
     - A wider DAC may trim a halved mirror back
     - bcs corners with a 3.8 to 1 span
     - medium
     - the study confirms that mirror_halved still fails ic_hold at one corner
     - the fault mirror_halved in ``signoff run signoff/bias.toml``: ic_hold fails at typ, slow and
       hbt_slow_res_fast at every supply (up to 34.5 % at slow, 2.97 V), and the fast and
       hbt_fast_res_slow corners trim it back (codes 28 to 48, within 3.1 %)

Findings of the review of the raised core current
-------------------------------------------------

The RF study moved the core current from 12 to 16 mA up to 20 to 24 mA, and one more review worked
cases through the bias cell of the first part at that current. The fixes below are in the second
part of the bias cell (doc/bias.rst), and every figure is from its runs on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 6 22 16

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 11
     - The reference path runs out of headroom at 2.97 V
     - slow, 2.97 V, 27 °C: the 1:5 hv PMOS mirror into node A has no room once I_REF nears 0.9 mA,
       and I_C stops at 21.8 mA however far R_DAC is cut
     - high
     - the mirror into node A is 1:10 of wide, short units (20 of 40/0.5 µm), and the target is
       chosen within what this path delivers
     - a run of benches/core/sp_bias.sp at slow and 2.97 V, trimmed to 17 mA: the output units of
       the mirror keep 0.39 to 0.46 V between VDS and VDSAT from −40 to 125 °C. At 20 mA the
       margin is 0.12 V at 125 °C (core study), which makes 20 mA the most the path delivers
   * - 12
     - The hold breaks at the slow corner when the mirror nears triode
     - slow, 2.97 V, trimmed to 20 mA: +6.7 % at −40 °C and −5.3 % at 125 °C
     - high
     - fix 11 first, then the PTAT share set again by simulation at the new target
     - the hold bench at the centre segment on commit be979c2: 1.72 % at slow, 2.97 V and 2.04 %
       at worst over all corners. With the DAC, the trimmed hold (row ic_hold) is at most 2.60 %
       at slow and 3.13 % over all corners
   * - 13
     - VBB sags under the larger base currents, so VCE1 falls and the gain is lost
     - hbt_slow_res_fast, 2.97 V, 125 °C: VBB 1.661 V and VCE1 0.796 V at 22.4 mA; Gmax 6.76 dB
       with the cell's VBB
     - high
     - VBB from a shunt regulator (a PMOS follower sink driven by an error device), set to
       VBE + PTAT times a divider so that VCE1 rises slightly with temperature
     - the sign-off run: VCE1 from 1.287 to 1.359 V at the centre segment; the VBB bench: at most
       5.3 Ω at 1 kHz; the core study at 17 mA: VCE1 from 1.276 to 1.346 V at the corner's
       temperature and Gmax 8.01 dB at worst with the cell's own VBB
   * - 14
     - Codes above the centre exceed ICMAX at the fast corner
     - fast, 3.63 V, −40 °C: 42.5 mA at the top of a 1.79 span with the centre at 22 mA
     - medium
     - the target is set at 17 mA, the highest for which the DAC's top reaches the slow corner's
       target and stays under 35 mA at the fast corner
     - the span run of commit be979c2: 1.70 times the centre I_REF, with the cell's own reference
       slope, gives at most 34.0 mA (fast, 3.63 V, 125 °C) while the slow corner needs 1.654. The
       trim bench prints the largest I_C over all codes and of the top code at −40 and 125 °C:
       33.8 mA at the fast corner

Cases of the second review
--------------------------

These cases were found by reading the plan and the specification. Each is entered here with its
state.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 20

   * - #
     - case
     - rule taken into the design
     - state
   * - 1
     - K and mu at the ports can exceed 1 while the core oscillates on its own. Above the CBB
       resonance Q2's base sees an inductance, which can give a negative conductance at the node
       between Q1 and Q2 that loss at the ports hides. Bias loops that ring below 1 GHz lie
       outside the S-parameter sweep.
     - the unit core gets its own pole-stability bench: a small AC current injected at Q1's
       collector, Q2's base and each bias loop, from 10 MHz to 300 GHz at every corner and supply,
       and no node impedance may show a right-half-plane pole
     - not built yet; listed in signoff/pending as unit_core:spec:pole_stability
