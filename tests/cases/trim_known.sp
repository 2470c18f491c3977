known trim DAC for the trim measurement: offset linear in the code on each side of mid-scale

* m - p in mV is {offset0} + (code - 32) times {step_low} below mid-scale and {step_high} above, plus {half_step} with HALF
.param vdd=1.8 code=32 half=0
vt5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vhalf half_n 0 {vdd*half}

.subckt standin t5 t4 t3 t2 t1 t0 half
bcode n 0 v = (32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0)) / {vdd}
bp p 0 v = 0.4
bm m 0 v = 0.4 + 1e-3 * ({offset0} + (v(n) < 32 ? {step_low} : {step_high}) * (v(n) - 32) + {half_step} * v(half) / {vdd})
.ends standin
xch t5 t4 t3 t2 t1 t0 half_n standin

.control
set num_threads=1
.include benches/measure/trim.inc
.endc
.end
