* TRIM INPUTS AND SEARCH, shared by the benches of juro_bias
* The code is the voltage of vcode, and TRIM[5:0] are its bits at the 1.2 V logic level. The
* search runs at 27 C, in the run's own process, supply and mismatch sample, and moves vcode by
* alter, which needs no reset. The code it finds, nearest the target, is then written to the
* parameter code, and one reset brings back the corner's own temperature with that code.
.csparam target=17m
.param code=0
vcode code 0 {code}
btrim0 trim0 0 v = 1.2 * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
btrim1 trim1 0 v = 1.2 * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
btrim2 trim2 0 v = 1.2 * (floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8))
btrim3 trim3 0 v = 1.2 * (floor(floor(v(code) + 0.5) / 8) - 2 * floor(floor(v(code) + 0.5) / 16))
btrim4 trim4 0 v = 1.2 * (floor(floor(v(code) + 0.5) / 16) - 2 * floor(floor(v(code) + 0.5) / 32))
btrim5 trim5 0 v = 1.2 * (floor(floor(v(code) + 0.5) / 32) - 2 * floor(floor(v(code) + 0.5) / 64))

.control
let target_ma = 1e3 * target
echo "target_ma = $&target_ma"
option temp=27

* successive approximation from the top bit: the largest code still below the target
set code = 0
foreach weight 32 16 8 4 2 1
  let next = $code + $weight
  set trial = "$&next"
  alter vcode dc = $trial
  op
  if i(vic) < target
    set code = $trial
  end
end

* then the nearer of that code and the one above it
let next = $code + 1
set upper = "$&next"
if $upper < 64
  alter vcode dc = $code
  op
  let miss = abs(i(vic) - target)
  set miss_found = "$&miss"
  alter vcode dc = $upper
  op
  let miss = abs(i(vic) - target)
  if miss < $miss_found
    set code = $upper
  end
end

alterparam code = $code
reset
echo "trim_code = $code"
.endc
