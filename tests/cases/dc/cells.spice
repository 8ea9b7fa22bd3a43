* Cells for the dc post tests: a netlister mirror, a Magic switch and the bias cell around them

.subckt juro_dc_mirror CA CB B E SUB
Xqd0 E E E SUB npn13G2 Nx=1 le=0.9u we=0.07u
Xqa CA B E SUB npn13G2 Nx=1 le=0.9u we=0.07u
Xqb CB B E SUB npn13G2 Nx=1
* a comment between a line and its continuation
+ le=0.9u we=0.07u
.ends

* extracted by Magic
.subckt juro_dc_switch D G S VDD GND
X0 D G S GND sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 D G VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 D G VDD VDD sg13_hv_pmos w = 2u l = 0.45u
X3 D VDD S GND npn13g2 nx=1
Cw0 D G 1.34341e-15
R0 S GND 12.5
.ends juro_dc_switch

.subckt juro_dc_bias VCC OUT REF EN GND
Xq1 VCC REF mid GND npn13G2 Nx=1 le=0.9u we=0.07u
Xsw mid EN tail REF GND juro_dc_switch
Xm REF OUT REF tail GND juro_dc_mirror
Xpad VCC GND juro_pad_esd
.ends
