Design review
=============

The plan had one review before any design work, against the requirements and the locked
limits, with small ngspice decks on the kit's npn13G2 models and an ideal reference current. Two
more reviews followed: one when the core current was raised, and one of the release 2 plan and
the trim over mismatch. The tables carry each finding with its failing case, the fix and the row,
test or run that now covers it. The figures are in the bias cell note and in the run that the
row names. Where the part that covers a finding is not built yet, the row says so.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 6 24 18

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Q1 runs above BVCEO and the loop loses the current
     - fast and hbt_fast_res_slow at 3.63 V, with VBB tracking VCC: VCE1 = 1.815 V, and QB1
       reverses its base current at VCE 2.7 V
     - high
     - VBB from a supply-independent reference that tracks Q2's VBE, a sink for Q2's reverse
       base current, QB1's collector on VBB
     - rows stress_vce, stress_vcb and stress_lv (dc bench, Q2 stacked on Q1 and fed from the
       supply under test); the vbb and span study benches for the sink
   * - 2
     - The trim span was set on I_REF while the rows judge I_C
     - typical at 27 °C: ±24 % in I_REF gives −15 % / +13 % in I_C at 3.3 V
     - high
     - every trim figure is sized on I_C from the simulated transfer
     - rows trim_range_down, trim_range_up and trim_step (trim bench, I_C at every code); the
       span study bench for the loop's exponent
   * - 3
     - A 5-bit DAC with 3 % steps cannot cover the corner spread
     - 8.2 to 20.6 mA over corners and supplies at the centre code
     - high
     - a trim DAC wide enough for the corners, and the trim search at 27 °C in every bench
     - rows ic_hold, trim_range_down, trim_range_up, trim_step and trim_monotonic
   * - 4
     - The temperature hold does not close while VCE1 follows VCC
     - typical at 3.63 V trimmed at 27 °C: +6.6 % at −40 °C and +8 % at 125 °C
     - high
     - fixed VCE1, one PTAT slope taken from the simulated loop
     - row ic_hold (hold bench at every corner and supply)
   * - 5
     - Gmax at 160 GHz is below 8 dB at the slow corner before extraction
     - slow at 2.97 V and 125 °C: MAG 7.8 dB at 12 mA, 8.5 dB at 16 mA
     - high
     - none within the fixed topology; the study maps the trade and the row follows the
       out-of-reach procedure if no candidate meets it
     - the core study (benches/core/bias_study.py) on the schematic; row gmax_160 waits for the
       unit core's sp bench
   * - 6
     - K and mu fall below 1 across the band at the bcs corners
     - fast at −40 °C: K below 1 from 1 to 300 GHz
     - high
     - a stabilising network inside the core; stability is never traded for gain
     - the network study (benches/core/study.py) and the core study; rows k_min and mu_min
       wait for the unit core's sp and ac2port benches
   * - 7
     - Row npn_scaling failed on the kit model itself at the first bias point
     - typical at VBE 0.85 V and VCE 1.5 V: Nx = 10 carries 5.8 % more than ten single emitters
     - medium
     - the row measures at VBE 0.75 V and VCE 1.0 V
     - row npn_scaling (values bench of the primitives configuration) and tests/test_values.py
   * - 8
     - The example frequency grid missed its own end points
     - ``sp dec 40 1g 300g`` stops at 298.5 GHz and never lands on 160 GHz
     - medium
     - grid fixed by count as ``sp lin 300 1g 300g``
     - tests/test_rf.py (juro.rf refuses a grid without 1, 160 and 300 GHz); the unit core's sp
       bench is not built yet
   * - 9
     - Nothing proved start-up of the self-biased reference
     - VCC ramp from 0 to 2.97 V at −40 °C: the reference has an exact zero-current solution
     - medium
     - a start-up circuit and a startup bench with 10 ns and 10 µs ramps
     - row startup
   * - 10
     - A wider DAC may trim a halved mirror back
     - bcs corners with a 3.8 to 1 span
     - medium
     - the study confirms that mirror_halved still fails ic_hold at one corner
     - fault mirror_halved (fails spec:ic_hold); the corners where it is trimmed back are listed
       in the bias cell note (Faults)

Findings of the review of the raised core current
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 6 24 18

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 11
     - The reference path runs out of headroom at 2.97 V
     - slow, 2.97 V, 27 °C: the mirror into node A has no room once I_REF nears 0.9 mA
     - high
     - a wide, short mirror into node A, and a target within what the path delivers
     - row trim_ceiling (trim bench at slow, 2.97 V); the mirror's saturation margin is the
       ceiling bench on the schematic, unmet at 125 °C and listed in signoff/pending
   * - 12
     - The hold breaks at the slow corner when the mirror nears triode
     - slow, 2.97 V, trimmed to 20 mA: +6.7 % at −40 °C and −5.3 % at 125 °C
     - high
     - fix 11 first, then the PTAT share set again by simulation at the new target
     - rows ic_hold and hold_mismatch_slow
   * - 13
     - VBB sags under the larger base currents, so VCE1 falls and the gain is lost
     - hbt_slow_res_fast, 2.97 V, 125 °C: VBB 1.661 V and VCE1 0.796 V at 22.4 mA
     - high
     - VBB from a shunt regulator set to VBE plus a PTAT voltage, so that VCE1 rises slightly
       with temperature
     - the dc bench's vce1_v at every corner and supply, the vbb study bench, and row stress_vce
   * - 14
     - Codes above the centre exceed ICMAX at the fast corner
     - fast, 3.63 V, −40 °C: 42.5 mA at the top of a 1.79 span
     - medium
     - no trimmed code and no code that the search tries passes ICMAX (finding 19)
     - rows icmax_search, icmax_search_fast and icmax_hold; the trim bench reports the largest
       current over every code (ic_max_ma) without a bound

Findings of the review of the release 2 plan and the trim over mismatch
-----------------------------------------------------------------------

Finding 15 came from a Monte Carlo run of the extracted bias cell with a seed the project had
never used. Findings 16 to 19 came from one more reviewer, who worked cases through the revised
plan on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 6 24 18

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - The DAC cannot trim a die at the slow corner whose loop mismatch lowers I_C
     - extracted juro_bias at slow, 2.97 V, 27 °C: 8 of 22 fresh mismatch samples end at the
       top code, 3.7 to 12.5 % below 17 mA
     - high
     - a 7-bit DAC of six fine bits and a range bit, sized for the extreme corners with the
       loop's mismatch on top; more parallel instances in the PTAT core and the DAC's input pair
     - rows hold_mismatch_slow, hold_mismatch_fast, range_margin_slow and range_margin_fast
       (hold bench, 30 fixed-seed samples at slow, 2.97 V and at fast, 3.63 V)
   * - 16
     - Layout inductance that the rc extraction cannot see breaks stability
     - bcs, −40 °C, 2.97 V: K min 0.979 with the bench's 3 pH and 0.35 with 1 pH more in the CBB
       return
     - high
     - the CBB loop drawn within the benches' 3 pH, its inductance estimated from the drawn
       metal; Q1's emitter brought out as port E1
     - not built yet: the unit core's layout (release 2)
   * - 17
     - The reference path cannot deliver what a die three sigma low needs
     - slow, 2.97 V, 27 °C: a die at −3σ needs 22.4 mA of nominal-die I_C from the top code,
       against 20 mA at most
     - high
     - the mirror into node A doubled to two rows, the VBB regulator's source raised so that it
       does not sag at the top code
     - row trim_ceiling; the ceiling bench and the pending row todo:bias:mirror_saturation for
       the limit at 125 °C
   * - 18
     - The wider span breaks the hold budget with six bits
     - a span of 6 to 9 over 63 steps gives steps of 1.55 to 2.1 % in I_C
     - medium
     - seven bits; the search returns the nearest code
     - rows trim_step, ic_hold, hold_mismatch_slow and hold_mismatch_fast
   * - 19
     - The first ICMAX revision relied on a search that never overshoots
     - a successive-approximation search for a part whose code is 33 tries 32, 48, 40, 36, 34
       and 33 (six bits)
     - low
     - ICMAX bounded at the trimmed code over temperature and at every code that the search
       tries at 27 °C
     - rows icmax_search, icmax_search_fast and icmax_hold; tests/test_post_trim.py writes the
       search's trial codes out by hand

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
