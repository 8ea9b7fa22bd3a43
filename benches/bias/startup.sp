JURO bias startup: collector current 5 us after VCC ramps from 0, for juro_bias driving the stacked core pair Q1 and Q2

.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/spice/juro_bias.spice
.param vdd=3.3

.param ramp=10n
vcc vcc 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vdd12 vdd12 0 1.2
xdut vcc 0 vdd12 0 0 0 0 0 0 vbb base juro_bias

* CORE PAIR, Q2's collector fed from the supply through the bench's bias tee
vcore vcore 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vic2 vcore c2 0
xq2 c2 b2 e2 0 npn13G2 Nx=10
xrbb vbb b2 0 rppd w=2u l=1.275u b=0
vic e2 c1 0
xq1 c1 base 0 0 npn13G2 Nx=10

* Gear integration, the KLU solver and a 1 ns step limit: without them the transient stalled at some
* corners while the loop snaps on (a time step too small in the HBT model)
.option method=gear klu

.control
* each analysis opens a plot of its own (op1, tran1, tran2), so results are read back by plot name
op
let ic = i(vic)

tran 1n 5.01u 0 1n uic
meas tran ic_fast find i(vic) at=5.01u

alterparam ramp=10u
reset
tran 20n 15u 0 1n uic
meas tran ic_slow find i(vic) at=15u

let error_fast = 100 * abs(tran1.ic_fast / op1.ic - 1)
let error_slow = 100 * abs(tran2.ic_slow / op1.ic - 1)
let ic_op_ma = 1e3 * op1.ic
echo "ic_op_ma = $&ic_op_ma"
* both ramps print under the figure's name, so each is judged
echo "ic_error_pct = $&error_fast"
echo "ic_error_pct = $&error_slow"
.endc
.end
