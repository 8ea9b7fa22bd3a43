JURO core sp on juro_bias: Q1 and Q2 fed by the bias cell, trimmed at 27 C, S-parameters from 1 to 300 GHz

.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include juro_bias.spice
.include trim_search.inc
.include network.sp
.param vdd=3.3
.csparam corner_temp=27

vcc vcc 0 {vdd}
vdd12 vdd12 0 1.2
xdut vcc 0 vdd12 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbb b1 juro_bias

* CORE, Q1's base fed through the cell's own RB
xq1 c1 b1 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
xq2 rfout b2 q2e 0 npn13G2 Nx=10 le=0.9u we=0.07u
vic q2e c1 0
xrbb vbb b2 0 rppd w=2u l=1.275u b=0
xcbb b2 cbb_bot cap_cmim w=8.11u l=8.11u m=2
xrin rfin b1 0 rppd w=2u l=1.275u b=0
xcin rfin b1 cap_cmim w=8.11u l=8.11u

* CBB RETURN
lrtn cbb_rtn 0 3p

* PORTS AND BIAS TEE
vcore vcore 0 {vdd}
lfeed vcore rfout 1
vin in 0 dc 0 ac 1 portnum 1 z0 50
cinblock in rfin 1
vout out 0 dc 0 ac 0 portnum 2 z0 50
coutblock out rfout 1

.control
* the trim search of the bias benches has left the code nearest the target at 27 C
let ic27 = 1e3 * i(vic)
echo "ic27_ma = $&ic27"

* the corner's own temperature at the trimmed DAC
let temperature = corner_temp
set celsius = "$&temperature"
option temp=$celsius
op
let ic_ma = 1e3 * i(vic)
let vbb_v = v(vbb)
let vce1_v = v(c1)
let ib2_ua = 1e6 * (v(vbb) - v(b2)) / 200
let overhead_pct = 100 * i(vcc) / i(vcore)
let room_v = v(vcc) - v(xdut.no)
let pna_margin_v = @n.xdut.xref.xpna.xm1.nsg13_hv_pmos[vds] - @n.xdut.xref.xpna.xm1.nsg13_hv_pmos[vdss]
let dt1_k = v(xq1.t)
let dt2_k = v(xq2.t)
echo "ic_ma = $&ic_ma"
echo "vbb_v = $&vbb_v"
echo "vce1_v = $&vce1_v"
echo "ib2_ua = $&ib2_ua"
echo "overhead_pct = $&overhead_pct"
echo "room_v = $&room_v"
echo "pna_margin_v = $&pna_margin_v"
echo "dt1_k = $&dt1_k"
echo "dt2_k = $&dt2_k"
set filetype=ascii
sp lin 300 1g 300g
write sp.raw
.endc
.end
