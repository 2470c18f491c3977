* successive approximation on the trim code with 0 mV at the pins, by the rule of the logic:
* out above ref clears the trial bit
let trim_code = 0
foreach bit 5 4 3 2 1 0
  alterparam b$bit = 1
  reset
  op
  if v(out) > v(ref)
    alterparam b$bit = 0
  else
    let trim_code = trim_code + 2^$bit
  end
end
alterparam bh = 1
reset
op
let out_zero_mv = 1e3 * (v(out) - v(ref))
echo "trim_code = $&trim_code"
echo "out_zero_mv = $&out_zero_mv"
