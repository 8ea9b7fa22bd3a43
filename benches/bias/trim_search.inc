* TRIM INPUTS AND SEARCH, shared by the benches of juro_bias
* The code is the voltage of vcode, and TRIM[6:0] are its bits at the 1.2 V logic level. The
* search runs at 27 C, in the run's own process, supply and mismatch sample, and sweeps vcode,
* which needs no reset. It prints the current at every code, which the post scripts read, and
* writes the code nearest the target to the parameter code. One reset then brings back the
* corner's own temperature with that code.
.csparam target=17m
.param code=0
vcode code 0 {code}
btrim0 trim0 0 v = 1.2 * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
btrim1 trim1 0 v = 1.2 * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
btrim2 trim2 0 v = 1.2 * (floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8))
btrim3 trim3 0 v = 1.2 * (floor(floor(v(code) + 0.5) / 8) - 2 * floor(floor(v(code) + 0.5) / 16))
btrim4 trim4 0 v = 1.2 * (floor(floor(v(code) + 0.5) / 16) - 2 * floor(floor(v(code) + 0.5) / 32))
btrim5 trim5 0 v = 1.2 * (floor(floor(v(code) + 0.5) / 32) - 2 * floor(floor(v(code) + 0.5) / 64))
btrim6 trim6 0 v = 1.2 * (floor(floor(v(code) + 0.5) / 64) - 2 * floor(floor(v(code) + 0.5) / 128))

.control
let target_ma = 1e3 * target
echo "target_ma = $&target_ma"
option temp=27

* every code in one sweep, so that each point starts from its neighbour's solution (operating
* points taken one by one failed to converge on the extracted cell)
dc vcode 0 127 1
let search_ma = 1e3 * i(vic)
let step = 0
repeat 128
  let value = search_ma[step]
  echo "ic_ma__code_$&step = $&value"
  let step = step + 1
end

* nearest the target, the lower code on a tie
let miss = abs(i(vic) - target)
let best = 0
let step = 1
repeat 127
  if miss[step] < miss[best]
    let best = step
  end
  let step = step + 1
end
set code = "$&best"

alterparam code = $code
reset
echo "trim_code = $code"
.endc
