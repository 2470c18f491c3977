known sleep currents for the powerdown measurement

* the supply draws {after_done} from 7 to 8.5 us and {mid_search} from 11 to 12.5 us
vdd vdd 0 1.89
bload vdd 0 i = (time > 7u && time < 8.5u) ? {after_done} : ((time > 11u && time < 12.5u) ? {mid_search} : 1m)

.control
set num_threads=1
tran 5n 12.5u 0 10n
.include benches/measure/sleep_supply.inc
.endc
.end
