capo-null noise bench: input-referred noise at the pins, 10 kHz, with the network

.param vdd=1.8 vcm=0.4 vref=0.2
.include spice/channel.spice
.option sparse

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 100

* pins from 1 kOhm sources; the source resistance is kept noiseless because the row excludes the source
vinp sp 0 dc {vcm+0.02} ac 1
vinn sn 0 {vcm-0.02}
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0
vref ref_s 0 {vref}
rref ref_s ref 10 noisy=0

* normal mode, trim at mid-scale
vlow lo_s 0 0
rlow lo_s lo 100
vhigh hi_s 0 {vdd}
rhigh hi_s hi 100
* the kit's res_high_po units make their own thermal noise in .noise, so the network needs no added sources
xch vdd 0 en inp inn ref out cmp hi lo lo lo lo lo lo lo lo lo channel
cl out 0 2p

.control
set num_threads=1
.include benches/measure/input_noise.inc
.endc
.end
