JURO bias successive-approximation trim search, one operating point per trial, typ at 3.3 V and 27 C

.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/spice/juro_bias.spice
.option rshunt=1e12
.param vdd=3.3

vcc vcc 0 {vdd}
vdd12 vdd12 0 1.2
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
xdut vcc 0 vdd12 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbb base juro_bias

* CORE PAIR, fed from its own supply
vcore vcore 0 {vdd}
.include ../../benches/bias/core_pair.inc

.control
option temp=27
* MSB first: each bit is set, one operating point is taken, and the bit stays when Q1's current
* does not pass the target
let target = 17e-3
let kept = 0
let bit = 6
repeat 7
  let trial = kept + 2 ^ bit
  let rest = trial
  let index = 6
  repeat 7
    let weight = 2 ^ index
    if rest >= weight
      alter vtrim$&index dc = 1.2
      let rest = rest - weight
    else
      alter vtrim$&index dc = 0
    end
    let index = index - 1
  end
  op
  let ic_ma = 1e3 * i(vic)
  echo "trial_ma__code_$&trial = $&ic_ma"
  if i(vic) <= target
    let kept = trial
  end
  let bit = bit - 1
end
echo "sar_code = $&kept"
.endc
.end
