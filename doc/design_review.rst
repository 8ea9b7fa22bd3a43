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
     - the bias cell's dc bench in ``signoff run signoff/bias.toml``, on the schematic: VCE of
       every npn13G2 in the cell at most 1.19 V and Q1's held 1.2 V, VCB at most 0.39 V; VBB is
       a diode over a VBE multiplier, QB1's collector sits on VBB, and the span study shows VBB
       rising by at most 166 mV when 220 µA is pushed into it (doc/bias.rst). stress_lv waits
       for the DAC's switches. Judged with Q2 in place once the unit core exists
   * - 2
     - The trim span was set on I_REF while the rows judge I_C
     - typical at 27 °C: ±24 % in I_REF gives −15 % / +13 % in I_C at 3.3 V
     - high
     - every trim figure is sized on I_C from the simulated transfer
     - the span study ``signoff sim signoff/bias.toml span --schematic``: the local exponent is
       0.58 to 0.70 at every corner, and the DAC span is sized on I_C (0.549 to 1.581 of the
       centre I_REF for 14 mA). The trim bench comes with the DAC
   * - 3
     - A 5-bit DAC with 3 % steps cannot cover the corner spread
     - slow at 3.3 V gives 8.6 mA at the centre code, the bcs pair 17.5 mA; 8.2 to 20.6 mA over
       corners and supplies
     - high
     - 6-bit DAC spanning 0.47 to 1.79 of the centre I_REF, trim search at 27 °C in every bench
     - not built yet: the trim DAC
   * - 4
     - The temperature hold does not close while VCE1 follows VCC
     - typical at 3.63 V trimmed at 27 °C: +6.6 % at −40 °C and +8 % at 125 °C
     - high
     - fixed VCE1, one PTAT slope taken from the simulated loop
     - the span study shows the loop's drift at fixed I_REF equal at 2.97 and 3.63 V within
       0.05 %; the hold bench in ``signoff run signoff/bias.toml`` gives at most 1.99 % drift of
       the whole cell at its centre segment. ic_hold itself waits for the trim search
   * - 5
     - Gmax at 160 GHz is below 8 dB at the slow corner before extraction
     - slow at 2.97 V and 125 °C: MAG 7.8 dB at 12 mA, 8.5 dB at 16 mA
     - high
     - none found within the fixed topology; the design study maps the trade at all corners and
       the row follows the out-of-reach procedure if no candidate meets it
     - not built yet: the sp bench of the unit core
   * - 6
     - K and mu fall below 1 across the band at the bcs corners
     - fast at −40 °C: K below 1 from 1 to 300 GHz, 0.18 at 300 GHz
     - high
     - a stabilising network inside the core, chosen by the design study; stability is never
       traded for gain
     - not built yet: the sp and ac2port benches of the unit core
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
     - not built yet: the sp bench of the unit core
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
     - not built yet: the bias cell and the fault mirror_halved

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
