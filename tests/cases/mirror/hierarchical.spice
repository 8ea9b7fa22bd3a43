* juro_bias as the netlister writes it: the mirrors in sub-cells of xref, PC inside xref only

.subckt juro_mirror_slice DA DB G S NW
Xma DA G S NW sg13_hv_pmos w=36.0u l=0.5u ng=1 m=1
Xmb1 DB G S NW sg13_hv_pmos w=36.0u l=0.5u ng=1 m=1
Xmb2 DB G S NW sg13_hv_pmos w=36.0u l=0.5u ng=1 m=1
Xmb3 DB G S NW sg13_hv_pmos w=36.0u l=0.5u ng=1 m=1
Xmb4 DB G S NW sg13_hv_pmos w=36.0u l=0.5u ng=1 m=1
.ends

.subckt juro_mirror_pna DA DB G S NW SUB
Xmd0 S S S NW sg13_hv_pmos w=36.0u l=0.5u ng=1 m=1
Xs1 DA DB G S NW juro_mirror_slice
Xs2 DA DB G S NW juro_mirror_slice
Xs3 DA DB G S NW juro_mirror_slice
Xs4 DA DB G S NW juro_mirror_slice
Xs5 DA DB G S NW juro_mirror_slice
Xmd1 S S S NW sg13_hv_pmos w=36.0u l=0.5u ng=1 m=1
.ends

.subckt juro_mirror_pmir DA DB DC G S NW SUB
Xm1 DB G S NW sg13_hv_pmos w=4.0u l=2.0u ng=1 m=1
Xm2 DC G S NW sg13_hv_pmos w=4.0u l=2.0u ng=1 m=1
Xm3 DA G S NW sg13_hv_pmos w=4.0u l=2.0u ng=1 m=1
Xm4 DA G S NW sg13_hv_pmos w=4.0u l=2.0u ng=1 m=1
Xm5 DC G S NW sg13_hv_pmos w=4.0u l=2.0u ng=1 m=1
Xm6 DB G S NW sg13_hv_pmos w=4.0u l=2.0u ng=1 m=1
.ends

.subckt juro_mirror_aba DA DB G S NW SUB
Xmd0 S S S NW sg13_hv_pmos w=4.0u l=2.0u ng=1 m=1
Xm1 DA G S NW sg13_hv_pmos w=4.0u l=2.0u ng=1 m=1
Xm2 DB G S NW sg13_hv_pmos w=4.0u l=2.0u ng=1 m=1
Xm3 DA G S NW sg13_hv_pmos w=4.0u l=2.0u ng=1 m=1
Xmd4 S S S NW sg13_hv_pmos w=4.0u l=2.0u ng=1 m=1
.ends

.subckt juro_bias_ref VCC GND PG DIN PN NO
Xpmir PG X DIN PG VCC VCC GND juro_mirror_pmir
Xpctat PC DIN PC VCC VCC GND juro_mirror_aba
Xpna PN NO PN VCC VCC GND juro_mirror_pna
Xpna2 PN NO PN VCC VCC GND juro_mirror_pna
Xmct PC VT2 SCT GND sg13_hv_nmos w=4.0u l=2.0u ng=1 m=1
.ends

.subckt juro_bias VCC GND VDD12 TRIM[0] TRIM[1] TRIM[2] TRIM[3] TRIM[4] TRIM[5] TRIM[6] VBB BASE
Xref VCC GND PG DIN PN NO juro_bias_ref
Xmpv VBB PG VCC VCC sg13_hv_pmos w=8.0u l=2.0u ng=1 m=1
Xqdi DIN DIN DEI GND npn13G2 Nx=1 le=0.9u we=0.07u
.ends
