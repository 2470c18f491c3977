known channel for the closed-loop gain measurement

* the stand-in sets out = 0.2 + {gain} (inp - inn) and m - p = -(out - 0.2) / {a0}
.param vdiff=0.01
vinp sp 0 {0.4 + vdiff / 2}
vinn sn 0 {0.4 - vdiff / 2}
rsp sp inp 1k
rsn sn inn 1k
rload inp inn 100k

.subckt standin inp inn out
bout out 0 v = 0.2 + {gain} * (v(inp) - v(inn))
bp p 0 v = 0.4
bm m 0 v = 0.4 - (v(out) - 0.2) / {a0}
.ends standin
xch inp inn out standin

.control
set num_threads=1
.include benches/measure/closed_loop_gain.inc
.endc
.end
