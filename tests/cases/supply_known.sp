known sleep currents and logic states for the powerdown measurement

* run 1 (case=1) stands for the held trim and run 2 (case=2) for a search; EN
* falls at 0.25 us, the supply draws {held} or {search} from 0.5 us on, and DONE
* and CAL take their level for the case before 0.26 us and in sleep after it
.param case=1
vdd vdd 0 1.89
ven en 0 pwl(0 1.89 0.25u 1.89 0.252u 0)
bload vdd 0 i = time > 0.5u ? {case == 1 ? held : search} : 1m
bdone done 0 v = time < 0.26u ? {case == 1 ? done_held : done_search} : {case == 1 ? done_held_sleep : done_search_sleep}
bcal cal 0 v = time < 0.26u ? {case == 1 ? cal_held : cal_search} : {case == 1 ? cal_held_sleep : cal_search_sleep}

.control
set num_threads=1
save vdd vdd#branch en done cal
tran 5n 1.7u 0 10n
alterparam case=2
reset
save vdd vdd#branch en done cal
tran 5n 1.7u 0 10n
.include benches/measure/sleep_supply.inc
.endc
.end
