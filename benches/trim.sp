capo-null trim bench: op-amp input-referred offset against the trim code in normal mode

.param vdd=1.8 vcm=0.4 vref=0.2
.include spice/channel.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 100

* pins from 1 kOhm sources, 30 mV between them keeps OUT near 0.68 V
vinp sp 0 {vcm+0.015}
vinn sn 0 {vcm-0.015}
rsp sp inp 1k
rsn sn inn 1k
vref ref_s 0 {vref}
rref ref_s ref 10

* trim code and half step
.param code=32 half=0
vt5 t5_s 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4 t4_s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3_s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2_s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0_s 0 {vdd*(code-2*floor(code/2))}
vhalf half_s 0 {vdd*half}
rt5 t5_s t5 100
rt4 t4_s t4 100
rt3 t3_s t3 100
rt2 t2_s t2 100
rt1 t1_s t1 100
rt0 t0_s t0 100
rhalf half_s half_n 100

* normal mode
vlow lo_s 0 0
rlow lo_s lo 100
xch vdd 0 en inp inn ref out cmp t5 t4 t3 t2 t1 t0 half_n lo lo lo channel
cl out 0 2p

.control
set num_threads=1
save out xch.p xch.m
.include benches/measure/trim.inc
.endc
.end
