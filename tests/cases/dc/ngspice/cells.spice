.subckt juro_dc_pair C B E SUB
Vlift C2 C 0.35
Xq1 C B E SUB npn13G2 Nx=1 le=0.9u we=0.07u
Xq2 C2 B E SUB npn13G2 Nx=1 le=0.9u we=0.07u
XM1 C2 B E SUB sg13_lv_nmos w=1u l=0.13u
.ends
.subckt juro_dc_stack C B E SUB
Xpair C B E SUB juro_dc_pair
.ends
