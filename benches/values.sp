JURO values: each array cell against the value its description states
* Raw measurements are printed as QUANTITY__CELL[__TERMINAL]; juro.post.values turns them into figures.

.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/spice/juro_npn_x4.spice
.include ../build/spice/juro_npn_x10.spice
.include ../build/spice/juro_mirror_npn_1x4.spice
.include ../build/spice/juro_mirror_hvp_1x1x1.spice
.include ../build/spice/juro_rppd_200.spice
.include ../build/spice/juro_rppd_300.spice
.include ../build/spice/juro_rppd_1k.spice
.include ../build/spice/juro_rppd_ladder.spice
.include ../build/spice/juro_cmim_100f.spice
.include ../build/spice/juro_cmim_200f.spice

* NPN ARRAYS at VBE 0.75 V and VCE 1.0 V beside one kit emitter
vbe b 0 0.75
vce c 0 1.0
vone c cone 0
xone cone b 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
vx4 c c4 0
xx4 c4 b 0 0 juro_npn_x4
vx10 c c10 0
xx10 c10 b 0 0 juro_npn_x10

* NPN MIRROR: 20 uA into the diode-connected A units, B held at A's voltage
iref_npn 0 npn_a 20u
xmn npn_a npn_b npn_a 0 0 juro_mirror_npn_1x4
enpn npn_hold 0 npn_a 0 1
vnpn_b npn_hold npn_b 0

* HV PMOS MIRROR from 3.3 V: 20 uA out of the diode-connected A unit, B and C held at A's voltage
vcc vcc 0 3.3
iref_hvp hvp_a 0 20u
xmp hvp_a hvp_b hvp_c hvp_a vcc 0 juro_mirror_hvp_1x1x1
ehvp hvp_hold 0 hvp_a 0 1
vhvp_b hvp_b hvp_hold 0
vhvp_c hvp_c hvp_hold 0

* RPPD ARRAYS at 0.1 V
vr200 r200 0 0.1
xr200 r200 0 0 juro_rppd_200
vr300 r300 0 0.1
xr300 r300 0 0 juro_rppd_300
vr1k r1k 0 0.1
xr1k r1k 0 0 juro_rppd_1k
vrlad rlad 0 0.1
xrlad rlad t1 t2 t3 t4 t5 t6 t7 t8 0 0 juro_rppd_ladder

* CMIM ARRAYS driven at 10 MHz
vc100 c100 0 dc 0 ac 1
xc100 c100 0 0 juro_cmim_100f
vc200 c200 0 dc 0 ac 1
xc200 c200 0 0 juro_cmim_200f

.control
op
let ua_one = 1e6 * i(vone)
let ua_x4 = 1e6 * i(vx4)
let ua_x10 = 1e6 * i(vx10)
echo "ua__npn13G2_nx1__C = $&ua_one"
echo "ua__juro_npn_x4__C = $&ua_x4"
echo "ua__juro_npn_x10__C = $&ua_x10"

let ua_npn_a = 20
let ua_npn_b = 1e6 * i(vnpn_b)
echo "ua__juro_mirror_npn_1x4__CA = $&ua_npn_a"
echo "ua__juro_mirror_npn_1x4__CB = $&ua_npn_b"

let ua_hvp_a = 20
let ua_hvp_b = 1e6 * i(vhvp_b)
let ua_hvp_c = 1e6 * i(vhvp_c)
echo "ua__juro_mirror_hvp_1x1x1__DA = $&ua_hvp_a"
echo "ua__juro_mirror_hvp_1x1x1__DB = $&ua_hvp_b"
echo "ua__juro_mirror_hvp_1x1x1__DC = $&ua_hvp_c"

let ohm_200 = -0.1 / i(vr200)
let ohm_300 = -0.1 / i(vr300)
let ohm_1k = -0.1 / i(vr1k)
let ohm_lad = -0.1 / i(vrlad)
echo "ohm__juro_rppd_200 = $&ohm_200"
echo "ohm__juro_rppd_300 = $&ohm_300"
echo "ohm__juro_rppd_1k = $&ohm_1k"
echo "ohm__juro_rppd_ladder = $&ohm_lad"

ac lin 1 10meg 10meg
let farad_100 = -imag(i(vc100)) / (2 * pi * 10e6)
let farad_200 = -imag(i(vc200)) / (2 * pi * 10e6)
echo "farad__juro_cmim_100f = $&farad_100"
echo "farad__juro_cmim_200f = $&farad_200"
.endc
.end
