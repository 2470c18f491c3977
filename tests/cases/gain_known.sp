known channel for the trim search and the closed-loop gain measurement

* out = 0.2 + {gain} vp + {curve} ((vp - {apex})^2 - {apex}^2) + {step} (code + half/2 - {null}), vp = inp - inn
.param vcm=0.4 vdd=1.8
vdd vdd 0 {vdd}
.include benches/trim_code.inc
vd d 0 dc 0 pwl(0 0)
einp sp 0 vol='vcm+v(d)/2'
einn sn 0 vol='vcm-v(d)/2'
rsp sp inp 1k
rsn sn inn 1k
rload inp inn {load}
vref ref 0 0.2
bout out 0 v = 0.2 + {gain} * (v(inp) - v(inn)) + {curve} * ((v(inp) - v(inn) - {apex})^2 - {apex}^2) + {step} * ((32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0) + 0.5*v(half)) / {vdd} - {null})

.control
set num_threads=1
let gain_ideal = 16
.include benches/measure/trim_search.inc
.include benches/measure/closed_loop_gain.inc
.endc
.end
