JURO bias vbb: output impedance and load step of the VBB regulator at the trimmed code, with the core pair on it

.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/spice/juro_bias.spice
.include trim_search.inc
.param vdd=3.3

vcc vcc 0 {vdd}
vdd12 vdd12 0 1.2
xdut vcc 0 vdd12 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbb base juro_bias

* CORE PAIR, fed from its own supply, with CBB and its 3 pH return at Q2's base
vcore vcore 0 {vdd}
.include core_pair.inc
xcbb b2 rtn cap_cmim w=8.11u l=8.11u m=2
lrtn rtn 0 3p

* TEST CURRENT into VBB: 1 A of AC for the impedance, a 100 uA step for the transient
itest 0 vbb dc 0 ac 1 pulse(0 100u 200n 1n 1n 400n 1)

.option method=gear

.control
op
let vbb_v = v(vbb)
echo "vbb_v = $&vbb_v"

ac dec 20 1k 10g
let z = mag(v(vbb))
meas ac z_dc_ohm find z at=1k
meas ac z_peak_ohm max z

* 100 uA pushed in at 200 ns and taken out at 600 ns; the shift is read 390 ns after each edge
tran 0.2n 1u 0 0.5n
meas tran before find v(vbb) at=190n
meas tran pushed find v(vbb) at=590n
meas tran after find v(vbb) at=990n
meas tran peak max v(vbb) from=200n to=600n
let step_mv = 1e3 * (pushed - before)
let settle_mv = 1e3 * (after - before)
let overshoot_mv = 1e3 * (peak - pushed)
echo "step_mv = $&step_mv"
echo "settle_mv = $&settle_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
