known sleep currents and logic states for the powerdown measurement

* run 1 (case=1) stands for the held trim, run 2 (case=2) for a search and run 3
* (case=3) for the trim kept with VALID set; EN falls at 0.25 us, the supply draws
* {held}, {search} or {kept} from 0.5 us on, and DONE, CAL, TRIM2, TRIM0 and VALID
* take their level for the case before 0.26 us and in sleep after it.
* ngspice 45 reads case == 3 as false in a B-source expression, so the third case is
* told apart by case > 2.5.
.param case=1
vdd vdd 0 1.89
ven en 0 pwl(0 1.89 0.25u 1.89 0.252u 0)
bload vdd 0 i = time > 0.5u ? {case > 2.5 ? kept : case == 1 ? held : search} : 1m
bdone done 0 v = time < 0.26u ? {case > 2.5 ? done_kept : case == 1 ? done_held : done_search} : {case > 2.5 ? done_kept_sleep : case == 1 ? done_held_sleep : done_search_sleep}
bcal cal 0 v = time < 0.26u ? {case > 2.5 ? cal_kept : case == 1 ? cal_held : cal_search} : {case > 2.5 ? cal_kept_sleep : case == 1 ? cal_held_sleep : cal_search_sleep}
btrim2 trim2 0 v = time < 0.26u ? 1.89 : {case > 2.5 ? trim2_kept_sleep : 0}
btrim0 trim0 0 v = time < 0.26u ? 1.89 : {case > 2.5 ? trim0_kept_sleep : 0}

* VALID is a node inside the logic, as in the bench
.subckt logic_stand ground params: valid_before=0 valid_sleep=0
bvalid valid ground v = time < 0.26u ? {valid_before} : {valid_sleep}
.ends
xlogic 0 logic_stand valid_before={case > 2.5 ? valid_kept : 0} valid_sleep={case > 2.5 ? valid_kept_sleep : 0}

.control
set num_threads=1
save vdd vdd#branch en done cal
tran 5n 1.7u 0 10n
alterparam case=2
reset
save vdd vdd#branch en done cal
tran 5n 1.7u 0 10n
alterparam case=3
reset
save vdd vdd#branch en done cal trim2 trim0 xlogic.valid
tran 5n 1.7u 0 10n
.include benches/measure/sleep_supply.inc
.endc
.end
