* juro_bias as Magic writes it flat with rc: numbered devices, NET__* pieces, two rows of the node-A mirror, one unit written source first
.subckt juro_bias VCC GND VDD12 TRIM[0] TRIM[1] TRIM[2] TRIM[3] TRIM[4] TRIM[5] TRIM[6] VBB BASE
X0 PN__label7xt5 PN__label7xt4 VCC__label0xt74 VCC__label0xt73 sg13_hv_pmos ad=12.24p pd=72.68u as=12.24p ps=72.68u w=36u l=0.5u pre_layout=0
X1 NO__label4xt2 PN__label7xt20 VCC__label0xt48 VCC__label0xt47 sg13_hv_pmos ad=12.24p pd=72.68u as=12.24p ps=72.68u w=36u l=0.5u pre_layout=0
X2 NO__label4xt7 PN__label7xt29 VCC__label0xt26 VCC__label0xt25 sg13_hv_pmos w=36u l=0.5u pre_layout=0
X3 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X4 NO__label4xt11 PN__label7xt28 VCC__label0xt28 VCC__label0xt27 sg13_hv_pmos w=36u l=0.5u pre_layout=0
X5 PN__label7xt6 PN__label7xt3 VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X6 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X7 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X8 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X9 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X10 PN PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X11 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X12 VCC__label0xt3 PN NO__label4xt12 VCC__label0xt4 sg13_hv_pmos w=36u l=0.5u pre_layout=0
X13 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X14 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X15 PN PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X16 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X17 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X18 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u
+ pre_layout=0
X19 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X20 PN PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X21 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X22 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X23 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X24 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0

* upper row, pna2
X38 NO__label4xt31 PN__label7xt44 VCC__label0xt112 VCC__label0xt111 sg13_hv_pmos ad=12.24p pd=72.68u as=12.24p ps=72.68u w=36u l=0.5u pre_layout=0
X39 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X40 PN__label7xt47 PN__label7xt46 VCC__label0xt116 VCC__label0xt115 sg13_hv_pmos w=36u l=0.5u pre_layout=0
X41 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X42 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X43 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X44 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X45 PN PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X46 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X47 NO__label4xt35 PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X48 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X49 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X50 PN PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X51 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X52 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X53 NO PN VCC VCC sg13_hv_pmos
+ w=36u l=0.5u pre_layout=0
X54 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X55 PN PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X56 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X57 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X58 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X59 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X60 PN PN__label7xt52 VCC__label0xt131 VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X61 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0
X62 NO PN VCC VCC sg13_hv_pmos w=36u l=0.5u pre_layout=0

* units on PG and the CTAT mirror on the inner net xref_pc
X25 PG__label2xt3 PG__label2xt12 VCC VCC sg13_hv_pmos w=4u l=2u pre_layout=0
X26 DIN__label5xt0 PG__label2xt16 VCC__label0xt87 VCC__label0xt4 sg13_hv_pmos w=4u l=2u pre_layout=0
X27 xref_pc__a_10138_3166t0 xref_pc__a_10138_3166n0 VCC VCC sg13_hv_pmos w=4u l=2u pre_layout=0
X28 DIN xref_pc__a_10138_3166n3 VCC VCC sg13_hv_pmos w=4u l=2u pre_layout=0
X29 PG PG VCC VCC sg13_hv_pmos w=4u l=2u pre_layout=0
X30 DIN PG VCC VCC sg13_hv_pmos w=4u l=2u pre_layout=0
X31 xref_pc xref_pc__a_10138_3166t2 VCC VCC sg13_hv_pmos w=4u l=2u pre_layout=0
X32 xref_vt2 PG VCC VCC sg13_hv_pmos w=4u l=2u pre_layout=0
X33 VBB PG VCC VCC sg13_hv_pmos w=8u l=2u pre_layout=0

* dummies, an hv NMOS and an npn13G2 that share the mirror nets
X34 VCC__label0xt23 VCC__label0xt20 VCC__label0xt22 VCC__label0xt21 sg13_hv_pmos w=36u l=0.5u pre_layout=0
X35 VCC VCC VCC VCC sg13_hv_pmos w=4u l=2u pre_layout=0
X36 PN xref_vcas xref_dco GND sg13_hv_nmos w=20u l=1u pre_layout=0
X37 DIN DIN xref_dei GND npn13G2 nx=1 le=0.9u we=0.07u
X63 VCC__label0xt140 VCC__label0xt137 VCC__label0xt139 VCC__label0xt138 sg13_hv_pmos w=36u l=0.5u pre_layout=0

* wiring
R0 PN__label7xt5 PN 12.5
R1 NO__label4xt2 NO 3.1
R2 xref_pc__a_10138_3166t0 xref_pc 40.2
R3 NO__label4xt31 NO__label4xt35 6.4
R4 PN__label7xt47 PN 18.9
C0 PN NO 1.2e-15
C1 xref_pc GND 0.8e-15
.ends
