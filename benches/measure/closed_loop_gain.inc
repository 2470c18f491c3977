* incremental gain between neighbouring points of a sweep of the source difference,
* over every step that starts below 60 mV at the pins, so that both ends are read
* the sweep is a transient ramp of vd at 1 mV a second, so that each point starts from the last. a dc sweep
* in hspice mode solves every point from scratch, which this closed loop reaches only by gmin stepping.
* at this rate the 2 pF load carries 32 pA, and the points agree with a dc sweep's within nanovolts.
option reltol=1e-6 vntol=1e-9
set ramp = ( 0 0 )
let point = 1
while point <= 38
  let at_s = 2 * point
  let level = 0.002 * point
  set ramp = ( $ramp $&at_s $&level )
  let point = point + 1
end
alter vd pwl = [ $ramp ]
tran 2 76 0 2
linearize v(out) v(inp) v(inn)
let pins = v(inp) - v(inn)
let last = length(pins) - 1
let pins_low = pins[0, last - 1]
let pins_high = pins[1, last]
let step_gain = (v(out)[1, last] - v(out)[0, last - 1]) / (pins_high - pins_low)
let inside = pins_low lt 0.06
let reached = vecmax(pins) ge 0.06
if reached
  let gain_min_v = vecmin(step_gain + 1e3 * (1 - inside))
  let gain_max_v = vecmax(step_gain - 1e3 * (1 - inside))
  let low_worse = (gain_ideal - gain_min_v) ge (gain_max_v - gain_ideal)
  let gain_v = gain_min_v * low_worse + gain_max_v * (1 - low_worse)
  echo "gain = $&gain_v"
  echo "gain_min = $&gain_min_v"
  echo "gain_max = $&gain_max_v"
  let pins_mid = (pins_low + pins_high) / 2
  wrdata gain_sweep.txt step_gain vs pins_mid
else
  echo "closed_loop_gain: the sweep never reaches 60 mV at the pins"
end
