capo-null loop bench: phase margin of the gain-16 loop into 2 pF

.param vdd=1.8 vcm=0.4 vref=0.2
.include spice/bias.spice
.include spice/opamp.spice
.include spice/trim_dac.spice
.include spice/switches.spice
.include spice/network.spice
.include spice/latch.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 100

* pins from 1 kOhm sources, vdiff between them once the trim search is over
.param vdiff=0.04 searched=0
vinp sp 0 {vcm+searched*vdiff/2}
vinn sn 0 {vcm-searched*vdiff/2}
rsp sp inp 1k
rsn sn inn 1k
vref ref_s 0 {vref}
rref ref_s ref 10

* normal mode, trim code from parameters
vlow lo_s 0 0
rlow lo_s lo 100
.include benches/trim_code.inc

* the channel with the loop opened at the inverting input
xbias vdd 0 en pb bias
xop vdd 0 en pb lo ref p mfwd out x y opamp
xdac vdd 0 en pb t5 t4 t3 t2 t1 t0 half x y trim_dac
xsw vdd 0 lo lo qp qn fb mret p switches
xnet 0 inp inn qp qn p fb ref out network
xlatch vdd 0 en lo out ref cmp latch
cw_out out 0 30f
cw_pb pb 0 50f
cw_p p 0 8f
cw_m mfwd 0 8f
cw_fb fb 0 8f
cw_ref ref 0 20f
cw_x x 0 5f
cw_y y 0 5f
cl out 0 2p

* injection for the two-run loop-gain method
.param vac=1 iac=0
vinj mfwd mret dc 0 ac {vac}
iinj 0 mfwd dc 0 ac {iac}

.control
set num_threads=1
save out ref mfwd mret vinj#branch
.include benches/measure/trim_search.inc
alterparam searched=1
reset
.include benches/measure/loop_gain.inc
.endc
.end
