JURO bias dc: operating point of juro_bias at its trimmed code, driving the stacked core pair Q1 and Q2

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
xdut vcc 0 vdd12 trim0 trim1 trim2 trim3 trim4 trim5 vbb base juro_bias

* CORE PAIR, Q2's collector fed from the supply through the bench's bias tee
vcore vcore 0 {vdd}
vic2 vcore c2 0
xq2 c2 b2 e2 0 npn13G2 Nx=10
xrbb vbb b2 0 rppd w=2u l=1.275u b=0
vic e2 c1 0
xq1 c1 base 0 0 npn13G2 Nx=10

.control
op
set filetype=ascii
write dc_op.raw
let ic1_ma = 1e3 * i(vic)
let ic_ma = 1e3 * i(vic2)
let vcc_ma = -1e3 * i(vcc)
let vdd12_ma = -1e3 * i(vdd12)
let vce1 = v(c1)
let vbb_v = v(vbb)
let ib2_ua = 1e6 * (v(vbb) - v(b2)) / 200
echo "ic_core_ma = $&ic_ma"
echo "supply_ma__VCC = $&vcc_ma"
echo "supply_ma__VDD12 = $&vdd12_ma"
echo "ic1_ma = $&ic1_ma"
echo "vce1_v = $&vce1"
echo "vbb_v = $&vbb_v"
echo "ib2_ua = $&ib2_ua"
.endc
.end
