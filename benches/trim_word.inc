* trim code from the integer parameter code, bit k on node tk through 100 Ohm
.param code=32
vt5 t5_s 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4 t4_s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3_s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2_s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0_s 0 {vdd*(code-2*floor(code/2))}
rt5 t5_s t5 100
rt4 t4_s t4 100
rt3 t3_s t3 100
rt2 t2_s t2 100
rt1 t1_s t1 100
rt0 t0_s t0 100
