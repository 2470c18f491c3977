capo-null dc bench: closed-loop gain over the input range, op-amp trimmed at 0 mV

.param vdd=1.8 vcm=0.4 vref=0.2
.include spice/channel.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 100

* pins from 1 kOhm sources about the common mode
vd d 0 dc 0 pwl(0 0)
einp sp 0 vol='vcm+v(d)/2'
einn sn 0 vol='vcm-v(d)/2'
rsp sp inp 1k
rsn sn inn 1k
vref ref_s 0 {vref}
rref ref_s ref 10

* normal mode, trim code from parameters
vlow lo_s 0 0
rlow lo_s lo 100
.include benches/trim_code.inc
xch vdd 0 en inp inn ref out cmp t5 t4 t3 t2 t1 t0 half lo lo lo channel
cl out 0 2p

.control
set num_threads=1
save out ref inp inn
let gain_ideal = 16
.include benches/measure/trim_search.inc
.include benches/measure/closed_loop_gain.inc
.endc
.end
