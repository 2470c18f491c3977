alterparam code=0
alterparam half=0
reset
op
let offset_v = v(xch.m) - v(xch.p)
set offset_low = "$&offset_v"

alterparam code=63
reset
op
let offset_v = v(xch.m) - v(xch.p)
set offset_high = "$&offset_v"

alterparam code=32
reset
op
let offset_v = v(xch.m) - v(xch.p)
set offset_mid = "$&offset_v"

alterparam half=1
reset
op
let offset_v = v(xch.m) - v(xch.p)
set offset_half = "$&offset_v"

* figures in mV
let span_mv = 1e3 * ($offset_high - $offset_low)
let trim_step_mv = abs(span_mv) / 63
let trim_range_low_mv = 1e3 * abs($offset_mid - $offset_low)
let trim_range_high_mv = 1e3 * abs($offset_high - $offset_mid)
let trim_range_mv = trim_range_low_mv * (trim_range_low_mv le trim_range_high_mv) + trim_range_high_mv * (trim_range_high_mv lt trim_range_low_mv)
* the half step counts positive when it moves the offset the way a higher code does
let half_step_mv = 1e3 * ($offset_half - $offset_mid) * (2 * (span_mv ge 0) - 1)
let offset_mid_mv = 1e3 * $offset_mid
echo "trim_step_mv = $&trim_step_mv"
echo "trim_range_low_mv = $&trim_range_low_mv"
echo "trim_range_high_mv = $&trim_range_high_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "half_step_mv = $&half_step_mv"
echo "offset_mid_mv = $&offset_mid_mv"
