* CORE PAIR, shared by the benches of juro_bias: Q1 under Q2 with RBB from VBB. Each bench draws
* its own vcore, from which Q2's collector is fed through the bench's bias tee. vic reads Q1's
* collector current, vic2 Q2's.
vic2 vcore c2 0
xq2 c2 b2 e2 0 npn13G2 Nx=10
xrbb vbb b2 0 rppd w=2u l=1.275u b=0
vic e2 c1 0
xq1 c1 base 0 0 npn13G2 Nx=10
