meas tran i_after_done avg i(vdd) from=7.5u to=8.4u
meas tran i_mid_search avg i(vdd) from=11.4u to=12.4u
let after_done_ua = -1e6 * i_after_done
let mid_search_ua = -1e6 * i_mid_search
let supply_v = after_done_ua * (after_done_ua ge mid_search_ua) + mid_search_ua * (mid_search_ua gt after_done_ua)
echo "supply_ua = $&supply_v"
echo "supply_after_done_ua = $&after_done_ua"
echo "supply_mid_search_ua = $&mid_search_ua"
