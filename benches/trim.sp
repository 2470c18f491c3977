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
.include benches/trim_word.inc
.param half=0
vhalf half_s 0 {vdd*half}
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
