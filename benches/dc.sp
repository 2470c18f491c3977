capo-null dc bench: closed-loop gain at the input pins and open-loop gain

.param vdd=1.8 vcm=0.4 vref=0.2
.include spice/channel.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 100

* pins from 1 kOhm sources, difference set by vdiff
.param vdiff=0.01
vinp sp 0 {vcm+vdiff/2}
vinn sn 0 {vcm-vdiff/2}
rsp sp inp 1k
rsn sn inn 1k
vref ref_s 0 {vref}
rref ref_s ref 10

* normal mode, trim at mid-scale
vlow lo_s 0 0
rlow lo_s lo 100
vhigh hi_s 0 {vdd}
rhigh hi_s hi 100
xch vdd 0 en inp inn ref out cmp hi lo lo lo lo lo lo lo lo lo channel
cl out 0 2p

.control
set num_threads=1
save out inp inn xch.p xch.m
.include benches/measure/closed_loop_gain.inc
.endc
.end
