JURO bias dc: operating point of juro_bias driving a ten-emitter Q1 held at VCE 1.2 V

.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/spice/juro_bias.spice
.param vdd=3.3

vcc vcc 0 {vdd}
vdd12 vdd12 0 1.2
xdut vcc 0 vdd12 0 0 0 0 0 0 vbb base juro_bias

* CORE DEVICE
vq1 vq1 0 1.2
vic vq1 c1 0
xq1 c1 base 0 0 npn13G2 Nx=10

.control
op
set filetype=ascii
write dc_op.raw
let ic_ma = 1e3 * i(vic)
let vcc_ma = -1e3 * i(vcc)
let vdd12_ma = -1e3 * i(vdd12)
echo "ic_core_ma = $&ic_ma"
echo "supply_ma__VCC = $&vcc_ma"
echo "supply_ma__VDD12 = $&vdd12_ma"
.endc
.end
