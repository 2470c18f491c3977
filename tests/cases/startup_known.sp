known start-up for the start-up measurement: a current that settles exponentially after EN

* the unit current is {final} (1 - exp(-(t - 1 us) / {tau})) from EN at 1 us, and the block draws {leak} before
vdd vdd 0 1.8
ven en 0 pwl(0 0 0.9975u 0 1.0025u 1.8)
vblk vdd vblock 0
rblk vblock 0 {1.8 / leak}
bunit vdd nunit i = time < 1u ? 0 : {final} * (1 - exp(-(time - 1u) / {tau}))
vunit nunit 0 0
* eight tail units at {tail} each
btail vdd ntail i = {8 * tail}
vtail ntail 0 0

.control
set num_threads=1
tran 1n 4u 0 1n
.include benches/measure/startup.inc
.endc
.end
