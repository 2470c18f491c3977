capo-null model block: input-referred noise of the op-amp alone as a follower, 10 kHz

.param vdd=1.8 vcm=0.4 vref=0.2
.include spice/bias.spice
.include spice/opamp.spice
.include spice/trim_dac.spice
.option sparse

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 100

* follower at the settle-phase operating point, trim at the reset code
vin in 0 dc {vcm} ac 1
vref ref 0 {vref}
vlow lo_s 0 0
rlow lo_s lo 100 noisy=0
vhigh hi_s 0 {vdd}
rhigh hi_s hi 100 noisy=0

xbias vdd 0 en pb bias
xop vdd 0 en pb lo ref in out out x y opamp
xdac vdd 0 en pb hi lo lo lo lo lo lo x y trim_dac
cl out 0 2p

.control
set num_threads=1
noise v(out) vin lin 1 10k 10k
setplot noise1
let en_v = inoise_spectrum * 1e9
echo "opamp_noise_nv = $&en_v"
.endc
.end
