JURO bias hold: collector current of Q1 under Q2 over temperature, juro_bias trimmed at 27 C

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

* CORE PAIR, fed from its own supply
vcore vcore 0 {vdd}
.include core_pair.inc

.control
* the trimmed code stays put while the temperature steps; T names carry m for minus
* ptat_mv and ctat_mv are the voltages across the reference's two resistors
option temp=-40
op
let ic = 1e3 * i(vic)
echo "ic_ma__t_m40 = $&ic"
let ptat = 1e3 * v(xdut.xref.qbe)
let ctat = 1e3 * v(xdut.xref.sct)
echo "ptat_mv__t_m40 = $&ptat"
echo "ctat_mv__t_m40 = $&ctat"
option temp=-15
op
let ic = 1e3 * i(vic)
echo "ic_ma__t_m15 = $&ic"
let ptat = 1e3 * v(xdut.xref.qbe)
let ctat = 1e3 * v(xdut.xref.sct)
echo "ptat_mv__t_m15 = $&ptat"
echo "ctat_mv__t_m15 = $&ctat"
option temp=27
op
let ic = 1e3 * i(vic)
echo "ic_ma__t_27 = $&ic"
let ptat = 1e3 * v(xdut.xref.qbe)
let ctat = 1e3 * v(xdut.xref.sct)
echo "ptat_mv__t_27 = $&ptat"
echo "ctat_mv__t_27 = $&ctat"
option temp=85
op
let ic = 1e3 * i(vic)
echo "ic_ma__t_85 = $&ic"
let ptat = 1e3 * v(xdut.xref.qbe)
let ctat = 1e3 * v(xdut.xref.sct)
echo "ptat_mv__t_85 = $&ptat"
echo "ctat_mv__t_85 = $&ctat"
option temp=125
op
let ic = 1e3 * i(vic)
echo "ic_ma__t_125 = $&ic"
let ptat = 1e3 * v(xdut.xref.qbe)
let ctat = 1e3 * v(xdut.xref.sct)
echo "ptat_mv__t_125 = $&ptat"
echo "ctat_mv__t_125 = $&ctat"
.endc
.end
