JURO bias startup: collector current 5 us after VCC ramps from 0, for juro_bias driving a ten-emitter Q1 held at VCE 1.2 V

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

* CORE DEVICE
vq1 vq1 0 1.2
vic vq1 c1 0
xq1 c1 base 0 0 npn13G2 Nx=10

* Gear integration and a 10 ns step limit: without them the solver stalls on Q1 when the loop snaps on near 0.9 V
.option method=gear

.control
* each analysis opens a plot of its own (op1, tran1, tran2), so results are read back by plot name
op
let ic = i(vic)

tran 2n 5.01u 0 10n uic
meas tran ic_fast find i(vic) at=5.01u

alterparam ramp=10u
reset
tran 20n 15u 0 10n uic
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
