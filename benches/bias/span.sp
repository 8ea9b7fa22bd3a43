JURO bias span: the reference current that the trim DAC must reach at this corner and supply
* juro_bias runs at its centre segment beside a copy of its loop fed by an ideal reference current.
* The ratio of the ideal currents that give the target and the centre collector currents is the
* factor by which the DAC must move I_REF here, for the target of 14 mA.

.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/spice/juro_bias.spice
.param vdd=3.3 iref=300u

vcc vcc 0 {vdd}
vdd12 vdd12 0 1.2
xdut vcc 0 vdd12 0 0 0 0 0 0 vbb base juro_bias
vq1 vq1 0 1.2
vic vq1 c1 0
xq1 c1 base 0 0 npn13G2 Nx=10

* LOOP WITH AN IDEAL REFERENCE, collector of QB1 on the cell's VBB
iref vcc nref {iref}
vref nref na 0
xqb2 na na nm 0 npn13G2 Nx=1
xqb3 nm nm 0 0 npn13G2 Nx=1
xqb1 vbb na ne 0 npn13G2 Nx=1
xrb ne lbase 0 rppd w=2u l=2.045u b=0 m=1
vlq1 vlq1 0 1.2
vlic vlq1 lc1 0
xlq1 lc1 lbase 0 0 npn13G2 Nx=10

* LOAD ON VBB, standing in for Q2's base current
iload vbb 0 0

.control
option temp=27
op
let ic = i(vic)
let centre_ma = 1e3 * ic
echo "centre_ic_ma = $&centre_ma"

dc iref 50u 1000u 5u
let ic_loop = i(vlic)
let iref_loop = i(vref)
let exponent = deriv(ln(ic_loop)) / deriv(ln(iref_loop))
meas dc iref_centre find iref_loop when ic_loop=op1.ic
meas dc iref_target find iref_loop when ic_loop=14m
meas dc exponent_centre find exponent when ic_loop=op1.ic
meas dc ic_150 find ic_loop at=150u
meas dc ic_200 find ic_loop at=200u
meas dc ic_300 find ic_loop at=300u
meas dc ic_400 find ic_loop at=400u
meas dc ic_500 find ic_loop at=500u
meas dc exponent_200 find exponent at=200u
meas dc exponent_500 find exponent at=500u
let span = iref_target / iref_centre
let ua = 1e6 * iref_centre
echo "loop_iref_centre_ua = $&ua"
echo "loop_exponent = $&exponent_centre"
echo "span_ratio = $&span"

* drift of the ideal loop at the centre current; the ops land in plots op2 to op4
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

* VBB under a forward base current of 70 uA and a reverse one of 220 uA, plots op5 and op6
alter iload = 70u
op
let vbb_load = v(vbb)
alter iload = -220u
op
let vbb_load = v(vbb)
let forward_mv = 1e3 * (op5.vbb_load - op4.v(vbb))
let reverse_mv = 1e3 * (op6.vbb_load - op4.v(vbb))
echo "vbb_shift_forward_mv = $&forward_mv"
echo "vbb_shift_reverse_mv = $&reverse_mv"
.endc
.end
