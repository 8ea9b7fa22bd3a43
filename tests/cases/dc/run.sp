JURO dc: hand-set operating point of a small bias cell
.lib /foundry/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.include /foundry/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib
.include cells.spice

VCC vcc 0 3.3
VEN en 0 1.2
IREF vcc ref 100u
VOUT out 0 1.6
XDUT vcc out ref en GND juro_dc_bias

.control
op
set filetype=ascii
write dc_op.raw
let ic_core_ma = -i(vout)*1000
let supply_ma__vcc = i(vcc)*1000
let supply_ma__ven = i(ven)*1000
print ic_core_ma supply_ma__vcc supply_ma__ven
.endc
.end
