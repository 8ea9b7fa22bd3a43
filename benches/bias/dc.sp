JURO bias dc: operating point of juro_bias at its trimmed code, driving the stacked core pair Q1 and Q2

.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/spice/juro_bias.spice
.include trim_search.inc
* 1 TOhm from every node to ground, so that the extracted cell's sweeps converge without falling
* back to a transient operating point at each step. It draws a few pA.
.option rshunt=1e12
.param vdd=3.3

vcc vcc 0 {vdd}
vdd12 vdd12 0 1.2
xdut vcc 0 vdd12 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbb base juro_bias

* CORE PAIR, fed from its own supply
vcore vcore 0 {vdd}
.include core_pair.inc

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
