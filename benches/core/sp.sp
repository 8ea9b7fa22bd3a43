JURO core sp: Q1 and Q2 with RBB, CBB and the input network on an ideal bias, S-parameters from 1 to 300 GHz

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 ic=14m vbb=2.08 vce1=0
.include network.sp

* CORE
xq1 c1 b1 0 0 npn13G2 Nx=10 le=0.9u we=0.07u
xq2 rfout b2 q2e 0 npn13G2 Nx=10 le=0.9u we=0.07u
vic q2e c1 0
xrbb vbb b2 0 rppd w=2u l=1.275u b=0
xcbb b2 cbb_bot cap_cmim w=8.11u l=8.11u m=2
xrin rfin b1 0 rppd w=2u l=1.275u b=0
xcin rfin b1 cap_cmim w=8.11u l=8.11u
xrb bias b1 0 rppd w=2u l=2.045u b=0

* CBB RETURN
lrtn cbb_rtn 0 3p

* IDEAL BIAS
* Both servos reach the core through 1 ohm into 1 F, so that they act at DC and the core sees an AC ground.
* tanh bounds each servo, because the unbounded form sent the operating point astray at 125 C.
bic ic_servo 0 v = 0.95 + 0.5 * tanh(2e5 * ({ic} - i(vic)))
ric ic_servo bias 1
cic bias 0 1
bvbb vbb_servo 0 v = {vce1} > 0 ? 2 + 0.8 * tanh(1.25e3 * ({vce1} - v(c1))) : {vbb}
rvbb vbb_servo vbb 1
cvbb vbb 0 1
* A start near the operating point, without which the hot corners at 3.63 V failed to converge at some points
.nodeset v(bias)=0.85 v(c1)=1.2 v(b2)=2.0 v(vbb)=2.0

* PORTS AND BIAS TEE
vcc vcc 0 {vdd}
lfeed vcc rfout 1
vin in 0 dc 0 ac 1 portnum 1 z0 50
cinblock in rfin 1
vout out 0 dc 0 ac 0 portnum 2 z0 50
coutblock out rfout 1

.control
* vce1 = 0 holds VBB at vbb; any other value moves VBB until Q1's VCE equals it
set filetype=ascii
foreach current 14m 16m 18m 20m 22m
  foreach split 0 0.9 1.1 1.3 1.35
    alterparam ic = $current
    alterparam vce1 = $split
    reset
    op
    let ic_ma = 1e3 * i(vic)
    let vbb_v = v(vbb)
    let vce1_v = v(c1)
    let vce2_v = v(rfout) - v(c1)
    let vbe2_v = v(b2) - v(c1)
    let ib2_ua = 1e6 * (v(vbb_servo) - v(vbb))
    let dt1_k = v(xq1.t)
    let dt2_k = v(xq2.t)
    echo "op ic=$current vce1=$split ic_ma=$&ic_ma vbb_v=$&vbb_v vce1_v=$&vce1_v vce2_v=$&vce2_v vbe2_v=$&vbe2_v ib2_ua=$&ib2_ua dt1_k=$&dt1_k dt2_k=$&dt2_k"
    sp lin 300 1g 300g
    write sp_{$current}_{$split}.raw
  end
end
.endc
.end
