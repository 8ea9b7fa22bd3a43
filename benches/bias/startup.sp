JURO bias startup: collector current 5 us after VCC ramps from 0, for juro_bias at its trimmed code driving the stacked core pair Q1 and Q2

.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/spice/juro_bias.spice
.include trim_search.inc
.param vdd=3.3

.param ramp=10n
* Both supplies rise as a raised cosine from 0 to vdd in ramp, and sit at vdd while ramping = 0, so
* that the operating point sees the full supplies. The ramp has no corners: breakpoints of a PWL
* ramp, at its end or between its pieces, were where the solver stopped in two extractions.
.param ramping=0
bvcc vcc 0 v = {vdd} * ({ramping} > 0.5 && time < {ramp} ? (1 - cos(pi * time / {ramp})) / 2 : 1)
vdd12 vdd12 0 1.2
xdut vcc 0 vdd12 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbb base juro_bias

* CORE PAIR, fed from its own supply
bvcore vcore 0 v = {vdd} * ({ramping} > 0.5 && time < {ramp} ? (1 - cos(pi * time / {ramp})) / 2 : 1)
.include core_pair.inc

* Gear integration, the KLU solver, a relative tolerance of 1e-4, 10 fF from every node to ground
* and a 1 ns step limit on the fast ramp (10 ns on the slow one): without them the transient
* stalled at some corners while the loop snaps on, with a time step too small in the HBT model.
* With 1 fF, one extraction in about seven stopped near 9.4 ns at hbt_slow_res_fast, 3.63 V, on a
* DAC device still near cut-off. The added capacitance slows the start a little, and the row still
* reads the current 5 us after the ramp. 1 TOhm from every node to ground, as in the other benches,
* is there for the operating point at the trimmed code: without it, one extraction at typ, 2.97 V
* fell back to a transient operating point that had not ended after 30 minutes.
* KLU is chosen in the control block, just before each transient, because on the extracted cell it
* failed the trim search's sweep. Each transient starts from its operating point with both supplies
* at 0 V, not with uic, whose all-zero start stalled the fast ramp at some corners of the extracted
* cell. A truncation-error tolerance of 1 (trtol, 7 by default) keeps the steps of the fast ramp
* short: with 7, six of eleven extractions took a 0.29 ns step to 9.32 ns at slow, 3.63 V, from
* which no step, however short, converged.
.option method=gear cshunt=1e-14 rshunt=1e12 reltol=1e-4 trtol=1

.control
* each analysis opens a plot of its own, so each result is kept in a variable at once
op
let ic = i(vic)
set ic_op = "$&ic"

alterparam ramping=1
reset
option klu
tran 1n 5.01u 0 1n
meas tran ic_fast find i(vic) at=5.01u
let error = 100 * abs(ic_fast / $ic_op - 1)
set error_fast = "$&error"

alterparam ramp=10u
reset
option klu
tran 20n 15u 0 10n
meas tran ic_slow find i(vic) at=15u
let error = 100 * abs(ic_slow / $ic_op - 1)
set error_slow = "$&error"

let ic_op_ma = 1e3 * $ic_op
echo "ic_op_ma = $&ic_op_ma"
* both ramps print under the figure's name, so each is judged
echo "ic_error_pct = $error_fast"
echo "ic_error_pct = $error_slow"
.endc
.end
