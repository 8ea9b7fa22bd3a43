JURO bias hold: collector current of Q1 under Q2 over temperature, juro_bias trimmed at 27 C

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
* The trimmed code stays put while the temperature sweeps from -40 to 125 C in 2.5 C steps, so that
* each point starts from its neighbour's solution: on the extracted cell, single operating points
* at 125 C failed to converge in the trim bench, and one extraction stopped a sweep in 5 C steps
* at 45 C. The sweep holds -40, -15, 85 and 125 C. 27 C is
* the trim search's own point at the trimmed code, in the search's plot dc1. T names carry m for
* minus.
setplot dc1
let search_ma = 1e3 * i(vic)
let value = search_ma[$per_code * $code]
set ic27 = "$&value"
echo "ic_ma__t_27 = $ic27"

dc temp -40 125 $t_step
let ic = 1e3 * i(vic)
let value = ic[0]
echo "ic_ma__t_m40 = $&value"
let value = ic[(-15 + 40) / $t_step]
echo "ic_ma__t_m15 = $&value"
let value = ic[(85 + 40) / $t_step]
echo "ic_ma__t_85 = $&value"
let value = ic[(125 + 40) / $t_step]
echo "ic_ma__t_125 = $&value"
let peak = vecmax(ic)
if $ic27 > peak
  let peak = $ic27
end
echo "ic_peak_ma = $&peak"
.endc
.end
