JURO dc: two npn13G2 and an sg13_lv_nmos held by sources
.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.include cells.spice

* q1: VCB 0.35 V, VCE 1.1 V; q2 through vlift: VCB 0.7 V, VCE 1.45 V; m1 at most 1.55 V
VC c 0 1.2
VB b 0 0.85
VE e 0 0.1
XDUT c b e 0 juro_dc_stack

.control
op
set filetype=ascii
write dc_op.raw
let ic_core_ma = -i(vc)*1000
let supply_ma__vb = i(vb)*1000
print ic_core_ma supply_ma__vb
.endc
.end
