JURO bias ceiling: headroom of the mirror into node A over temperature, at the code nearest 22.5 mA of Q1 current at 27 C

.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/spice/juro_bias.spice
* the search of the other benches, aimed at the current that a die three sigma weak needs at slow
.include trim_search.inc
.csparam target=22.5m
.option rshunt=1e12
.param vdd=3.3

vcc vcc 0 {vdd}
vdd12 vdd12 0 1.2
xdut vcc 0 vdd12 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbb base juro_bias

* CORE PAIR, fed from its own supply
vcore vcore 0 {vdd}
.include core_pair.inc

.control
* One output unit of the upper row stands for all 40: the schematic has no wire resistance, so
* every output unit sees the same drain voltage. Instance names hold on the schematic only, so
* the bench runs with --schematic.
save i(vic) v(xdut.no) v(xdut.xloop.na) @n.xdut.xref.xpna.xm1.nsg13_hv_pmos[vds] @n.xdut.xref.xpna.xm1.nsg13_hv_pmos[vdss]
dc temp -40 125 1
let headroom = 1e3 * (@n.xdut.xref.xpna.xm1.nsg13_hv_pmos[vds] - @n.xdut.xref.xpna.xm1.nsg13_hv_pmos[vdss])
let ic = 1e3 * i(vic)
meas dc headroom_mv__t_m40 find headroom at=-40
meas dc headroom_mv__t_27 find headroom at=27
meas dc headroom_mv__t_125 find headroom at=125
meas dc headroom_min_mv min headroom
meas dc ic_ma__t_27 find ic at=27
meas dc ic_ma__t_125 find ic at=125
let drop = 100 * (1 - ic_ma__t_125 / ic_ma__t_27)
echo "ic_drop_hot_pct = $&drop"

* the budget at 27 C: node A, the mirror's drains on NO, and the drop across the 1 kOhm
meas dc node_a_v__t_27 find v(xdut.xloop.na) at=27
meas dc no_v__t_27 find v(xdut.no) at=27
let drop_1k = no_v__t_27 - node_a_v__t_27
echo "drop_1k_v__t_27 = $&drop_1k"
.endc
.end
