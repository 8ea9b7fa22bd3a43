* TRIM INPUTS AND SEARCH, shared by the benches of juro_bias
* The code is the voltage of vcode, and TRIM[6:0] are its bits at the 1.2 V logic level. The
* search runs at 27 C, in the run's own process, supply and mismatch sample, and sweeps vcode,
* which needs no reset. It prints the current at every code, which the post scripts read, and
* writes the code nearest the target to the parameter code. One reset then brings back the
* corner's own temperature with that code.
.csparam target=17m
.param code=0
vcode code 0 {code}
* A first guess for the cold operating points (the search's first code, and every analysis after
* the reset): on the extracted cell the operating point at code 0, fast, 3.63 V, sample 29 of one
* extraction failed without it. ngspice releases these nodes once it iterates, so the solution is
* the same.
.nodeset v(vbb)=2.2 v(xdut.din)=0.87 v(xdut.no)=1.76
* Between two codes each bit ramps from its value at the lower code to its value at the upper one,
* and the sweep takes three points on the way. A step of one code may switch half the DAC at once,
* and on the extracted cell such steps stopped the sweep with either solver, as did one extraction
* with a single point halfway. At whole codes the bits are exact.
.func bit(n, weight) {floor(n / weight) - 2 * floor(n / (2 * weight))}
.func ramp(x, weight) {bit(floor(x), weight) + (x - floor(x)) * (bit(floor(x) + 1, weight) - bit(floor(x), weight))}
btrim0 trim0 0 v = 1.2 * ramp(v(code), 1)
btrim1 trim1 0 v = 1.2 * ramp(v(code), 2)
btrim2 trim2 0 v = 1.2 * ramp(v(code), 4)
btrim3 trim3 0 v = 1.2 * ramp(v(code), 8)
btrim4 trim4 0 v = 1.2 * ramp(v(code), 16)
btrim5 trim5 0 v = 1.2 * ramp(v(code), 32)
btrim6 trim6 0 v = 1.2 * ramp(v(code), 64)

.control
let target_ma = 1e3 * target
echo "target_ma = $&target_ma"
option temp=27

* every code in one sweep, so that each point starts from its neighbour's solution (operating
* points taken one by one failed to converge on the extracted cell); whole code k is point
* per_code * k
set per_code = 4
* the temperature step of every bench's temperature sweep after the search
set t_step = 2.5
let code_step = 1 / $per_code
dc vcode 0 127 $&code_step
let search_ma = 1e3 * i(vic)
let step = 0
repeat 128
  let value = search_ma[$per_code * step]
  echo "ic_ma__code_$&step = $&value"
  let step = step + 1
end

* nearest the target, the lower code on a tie
let miss = abs(i(vic) - target)
let best = 0
let step = 1
repeat 127
  if miss[$per_code * step] < miss[$per_code * best]
    let best = step
  end
  let step = step + 1
end
set code = "$&best"

alterparam code = $code
reset
echo "trim_code = $code"
.endc
