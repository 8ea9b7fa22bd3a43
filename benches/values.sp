JURO values: npn13G2 array current against emitter count times one emitter
* Each array sits at VBE 0.75 V and VCE 1.0 V beside a one-emitter kit device at the same bias.

.lib cornerHBT.lib hbt_typ
.include ../build/spice/juro_npn_x4.spice
.include ../build/spice/juro_npn_x10.spice

* BIAS
vbe b 0 0.75
vce c 0 1.0

* DEVICES
vref c ref 0
xref ref b 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
vx4 c c4 0
xx4 c4 b 0 0 juro_npn_x4
vx10 c c10 0
xx10 c10 b 0 0 juro_npn_x10

.control
op
let ic1 = i(vref)
let ic4 = i(vx4)
let ic10 = i(vx10)
let error4 = 100 * abs(ic4 / (4 * ic1) - 1)
let error10 = 100 * abs(ic10 / (10 * ic1) - 1)
let ua1 = 1e6 * ic1
let ua4 = 1e6 * ic4
let ua10 = 1e6 * ic10
echo "ic_one_ua = $&ua1"
echo "ic_x4_ua = $&ua4"
echo "ic_x10_ua = $&ua10"
echo "npn_scale_error_pct = $&error4"
echo "npn_scale_error_pct = $&error10"
.endc
.end
