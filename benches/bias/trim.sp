JURO bias trim: Q1's collector current at every code of the trim DAC, at 27 C

.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/spice/juro_bias.spice
.include trim_search.inc
* 1 TOhm from every node to ground, so that the extracted cell's sweeps converge without falling
* back to a transient operating point at each step. It draws a few pA.
.option rshunt=1e12
.param vdd=3.3

vcc vcc 0 {vdd}
vdd12 vdd12 0 1.2
xdut vcc 0 vdd12 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbb base juro_bias

* CORE PAIR, fed from its own supply
vcore vcore 0 {vdd}
.include core_pair.inc

.control
* The top code at both ends of the temperature range, where ICMAX is nearest, comes first, while
* the circuit is still at the corner's own temperature. It is read from one sweep of the
* temperature in the search's steps of t_step, because an operating point at 125 C taken straight
* after -40 C failed to converge in some mismatch samples.
alter vcode dc = 127
dc temp -40 125 $t_step
let top = 1e3 * i(vic)
let cold = top[0]
let hot = top[(125 + 40) / $t_step]
echo "ic_top_ma__t_m40 = $&cold"
echo "ic_top_ma__t_125 = $&hot"
.endc
.end
