* trim code from parameters, for the search in benches/measure/trim_search.inc
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 bh=0
vt5 t5_s 0 {vdd*b5}
rt5 t5_s t5 100
vt4 t4_s 0 {vdd*b4}
rt4 t4_s t4 100
vt3 t3_s 0 {vdd*b3}
rt3 t3_s t3 100
vt2 t2_s 0 {vdd*b2}
rt2 t2_s t2 100
vt1 t1_s 0 {vdd*b1}
rt1 t1_s t1 100
vt0 t0_s 0 {vdd*b0}
rt0 t0_s t0 100
vhalf half_s 0 {vdd*bh}
rhalf half_s half 100
