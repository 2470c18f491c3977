* Supply current in sleep, from three runs that each save vdd, vdd#branch, en,
* done and cal: tran1 with the logic holding its trim after DONE, and tran2
* with the logic in the middle of a search, both with KEEP low, and tran3
* holding its trim after DONE with KEEP high and VALID set, which also saves
* trim2, trim0 and xlogic.valid. In each run EN falls once with CLK running. A
* run whose logic was not in its case before EN fell, or did not sleep as that
* case must, would give a figure for some other state. The figures of the first
* two runs are printed only when DONE (tran1) or CAL (tran2) stays high over
* the 0.1 us before EN falls and both stay low over the whole average, which
* spans five clock periods from two periods after EN falls. The figure of the
* third is printed only when DONE and VALID stay high before EN falls, and over
* the average DONE and CAL stay low while VALID, TRIM2 and TRIM0 stay high.

* each case is read from the plot of its run, so a missing run voids every figure
setplot tran3
strcmp runs_missing $curplot tran3

setplot tran1
meas tran held_vdd find v(vdd) at=10n
let half = 0.5 * held_vdd
meas tran held_en_fall when v(en)=$&half fall=1
let state_from = held_en_fall - 0.1u
let state_to = held_en_fall - 5n
let sleep_from = held_en_fall + 0.4u
let sleep_to = held_en_fall + 1.4u
meas tran held_done_before min v(done) from=$&state_from to=$&state_to
meas tran held_done_sleep max v(done) from=$&sleep_from to=$&sleep_to
meas tran held_cal_sleep max v(cal) from=$&sleep_from to=$&sleep_to
meas tran held_i_sleep avg i(vdd) from=$&sleep_from to=$&sleep_to

setplot tran2
meas tran search_vdd find v(vdd) at=10n
let half = 0.5 * search_vdd
meas tran search_en_fall when v(en)=$&half fall=1
let state_from = search_en_fall - 0.1u
let state_to = search_en_fall - 5n
let sleep_from = search_en_fall + 0.4u
let sleep_to = search_en_fall + 1.4u
meas tran search_cal_before min v(cal) from=$&state_from to=$&state_to
meas tran search_done_sleep max v(done) from=$&sleep_from to=$&sleep_to
meas tran search_cal_sleep max v(cal) from=$&sleep_from to=$&sleep_to
meas tran search_i_sleep avg i(vdd) from=$&sleep_from to=$&sleep_to

let held_in_case = tran1.held_done_before gt 0.9 * tran1.held_vdd
let search_in_case = search_cal_before gt 0.9 * search_vdd
let held_cleared = (tran1.held_done_sleep lt 0.1 * tran1.held_vdd) & (tran1.held_cal_sleep lt 0.1 * tran1.held_vdd)
let search_cleared = (search_done_sleep lt 0.1 * search_vdd) & (search_cal_sleep lt 0.1 * search_vdd)
let in_case = held_in_case & search_in_case & held_cleared & search_cleared & ($runs_missing eq 0)
if in_case
  let after_done_ua = -1e6 * tran1.held_i_sleep
  let mid_search_ua = -1e6 * search_i_sleep
  let supply_ua = after_done_ua * (after_done_ua ge mid_search_ua) + mid_search_ua * (mid_search_ua gt after_done_ua)
  echo "supply_ua = $&supply_ua"
  echo "supply_after_done_ua = $&after_done_ua"
  echo "supply_mid_search_ua = $&mid_search_ua"
else
  echo "no supply figure: the logic was not in its case before sleep, or not cleared in sleep"
end

setplot tran3
meas tran kept_vdd find v(vdd) at=10n
let half = 0.5 * kept_vdd
meas tran kept_en_fall when v(en)=$&half fall=1
let state_from = kept_en_fall - 0.1u
let state_to = kept_en_fall - 5n
let sleep_from = kept_en_fall + 0.4u
let sleep_to = kept_en_fall + 1.4u
meas tran kept_done_before min v(done) from=$&state_from to=$&state_to
meas tran kept_valid_before min v(xlogic.valid) from=$&state_from to=$&state_to
meas tran kept_done_sleep max v(done) from=$&sleep_from to=$&sleep_to
meas tran kept_cal_sleep max v(cal) from=$&sleep_from to=$&sleep_to
meas tran kept_valid_sleep min v(xlogic.valid) from=$&sleep_from to=$&sleep_to
meas tran kept_trim2_sleep min v(trim2) from=$&sleep_from to=$&sleep_to
meas tran kept_trim0_sleep min v(trim0) from=$&sleep_from to=$&sleep_to
meas tran kept_i_sleep avg i(vdd) from=$&sleep_from to=$&sleep_to

let high = 0.9 * kept_vdd
let low = 0.1 * kept_vdd
let kept_in_case = (kept_done_before gt high) & (kept_valid_before gt high)
let kept_asleep = (kept_done_sleep lt low) & (kept_cal_sleep lt low)
let kept_held = (kept_valid_sleep gt high) & (kept_trim2_sleep gt high) & (kept_trim0_sleep gt high)
if kept_in_case & kept_asleep & kept_held & ($runs_missing eq 0)
  let keep_ua = -1e6 * kept_i_sleep
  echo "supply_keep_ua = $&keep_ua"
else
  echo "no keep supply figure: the logic had no VALID trim before sleep, or did not hold it in sleep"
end
