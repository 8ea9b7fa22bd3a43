JURO bias span: the reference current that the trim DAC must reach at this corner and supply
* juro_bias runs at the centre code 64 and drives the core pair. Beside it, a copy of the loop is
* fed by an ideal reference current, with QB1's collector on a copy of the cell's VBB and the copy
* of Q1 held at the VCE of the real one. The ratio of the ideal currents that give the target and the centre
* collector currents is the factor by which the DAC must move I_REF here.

.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/spice/juro_bias.spice
.param vdd=3.3 iref=400u
.csparam target=17m

vcc vcc 0 {vdd}
vdd12 vdd12 0 1.2
xdut vcc 0 vdd12 0 0 0 0 0 0 vdd12 vbb base juro_bias

* CORE PAIR, fed from its own supply
vcore vcore 0 {vdd}
.include core_pair.inc

* LOOP WITH AN IDEAL REFERENCE
iref vcc nref {iref}
vref nref na 0
xqb2 na na nm 0 npn13G2 Nx=1
xqb3 nm nm 0 0 npn13G2 Nx=1
* QB1's collector sits on a copy of VBB, so that the copy's base current leaves the cell's VBB alone
evbb vbbcopy 0 vbb 0 1
xqb1 vbbcopy na ne 0 npn13G2 Nx=1
xrb ne lbase 0 rppd w=2u l=2.045u b=0
elq1 vlq1 0 c1 0 1
vlic vlq1 lc1 0
xlq1 lc1 lbase 0 0 npn13G2 Nx=10

* LOAD ON VBB: Q2's base current drawn or pushed in beyond what the core pair already does
iload vbb 0 0

.control
option temp=27
op
let ic = i(vic)
let centre_ma = 1e3 * ic
let vce1 = v(c1)
echo "centre_ic_ma = $&centre_ma"
echo "vce1_v = $&vce1"

dc iref 100u 1600u 5u
let ic_loop = i(vlic)
let iref_loop = i(vref)
let exponent = deriv(ln(ic_loop)) / deriv(ln(iref_loop))
meas dc iref_centre find iref_loop when ic_loop=op1.ic
meas dc iref_target find iref_loop when ic_loop=target
meas dc exponent_centre find exponent when ic_loop=op1.ic
meas dc exponent_target find exponent when ic_loop=target
let span = iref_target / iref_centre
let ua = 1e6 * iref_centre
echo "loop_iref_centre_ua = $&ua"
echo "loop_exponent = $&exponent_centre"
echo "loop_exponent_target = $&exponent_target"
echo "span_ratio = $&span"

* drift of the swept copy at the centre current; the ops land in plots op2 to op4
alter iref = iref_centre
option temp=-40
op
let ic_loop = i(vlic)
option temp=125
op
let ic_loop = i(vlic)
option temp=27
op
let ic_loop = i(vlic)
let cold = 100 * (op2.ic_loop / op4.ic_loop - 1)
let hot = 100 * (op3.ic_loop / op4.ic_loop - 1)
echo "loop_drift_m40_pct = $&cold"
echo "loop_drift_125_pct = $&hot"

* VBB with 50 uA more drawn and 400 uA more pushed in, plots op5 and op6
alter iload = 50u
op
let vbb_load = v(vbb)
alter iload = -400u
op
let vbb_load = v(vbb)
let forward_mv = 1e3 * (op5.vbb_load - op4.v(vbb))
let reverse_mv = 1e3 * (op6.vbb_load - op4.v(vbb))
echo "vbb_shift_forward_mv = $&forward_mv"
echo "vbb_shift_reverse_mv = $&reverse_mv"

.endc
.end
