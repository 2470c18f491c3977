* successive approximation on the trim code with 0 mV at the pins, by the rule of the logic:
* out above ref clears the trial bit
* each trial alters the bit source in place, because alterparam and reset would parse the whole
* channel again for every trial. alterparam keeps the code for any later reset of the deck.
* noopiter skips the direct newton attempt from the junction guesses, which this closed loop never
* passes, and goes straight to gmin stepping: the same solution in a sixth fewer iterations.
option noopiter
let trim_on_v = @vdd[dc]
set trim_on = "$&trim_on_v"
let trim_code = 0
foreach bit 5 4 3 2 1 0
  alter vt$bit dc = $trim_on
  alterparam b$bit = 1
  op
  if v(out) > v(ref)
    alter vt$bit dc = 0
    alterparam b$bit = 0
  else
    let trim_code = trim_code + 2^$bit
  end
end
alter vhalf dc = $trim_on
alterparam bh = 1
op
let out_zero_mv = 1e3 * (v(out) - v(ref))
echo "trim_code = $&trim_code"
echo "out_zero_mv = $&out_zero_mv"
