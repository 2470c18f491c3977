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

* pins from 1 kOhm sources with 40 mV between them
vinp sp 0 {vcm+0.02}
vinn sn 0 {vcm-0.02}
rsp sp inp 1k
rsn sn inn 1k
vref ref_s 0 {vref}
rref ref_s ref 10

* normal mode, trim at mid-scale
vlow lo_s 0 0
rlow lo_s lo 100
vhigh hi_s 0 {vdd}
rhigh hi_s hi 100

* the channel with the loop opened at the inverting input
xbias vdd 0 en pb bias
xop vdd 0 en pb p mfwd out x y opamp
xdac vdd 0 en pb hi lo lo lo lo lo lo x y trim_dac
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
save mfwd mret vinj#branch
ac dec 40 1k 1g
let tv = -v(mret) / v(mfwd)
set voltage_plot = $curplot
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1k 1g
let iy = i(vinj)
let ti = -iy / (1 - iy)
let loop_gain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac fc when loop_db=0 fall=1
meas ac phase_fc find loop_deg at=fc
meas ac t0_db find loop_db at=1e3
let pm_v = 180 + phase_fc
let fc_mhz_v = fc / 1e6
echo "pm_deg = $&pm_v"
echo "fc_mhz = $&fc_mhz_v"
echo "t0_db = $&t0_db"
.endc
.end
