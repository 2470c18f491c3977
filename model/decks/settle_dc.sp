capo-null model block: op-amp offset in the settle phase of the search, and its common-mode slope

.param vdd=1.8 vcm=0.4 vref=0.2 vdiff=0.04
.include spice/channel.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 100

.param vcm_shift=0
vinp sp 0 {vcm+vcm_shift+vdiff/2}
vinn sn 0 {vcm+vcm_shift-vdiff/2}
rsp sp inp 1k
rsn sn inn 1k
vref ref_s 0 {vref}
rref ref_s ref 10

* settle phase: inputs shorted, loop closed
vcal cal_s 0 {vdd}
rcal cal_s cal 100
vlow lo_s 0 0
rlow lo_s lo 100

* reset code 100000
vhigh hi_s 0 {vdd}
rhigh hi_s hi 100

xch vdd 0 en inp inn ref out cmp hi lo lo lo lo lo lo cal lo lo channel
cl out 0 2p

.control
set num_threads=1
save out ref xch.p xch.m
op
let offset_reset = 1e3 * (v(xch.m) - v(xch.p))
let out_reset = 1e3 * (v(out) - v(ref))
let p_reset = v(xch.p)
echo "offset_reset_mv = $&offset_reset"
echo "out_reset_mv = $&out_reset"
set offset_text = "$&offset_reset"
set p_text = "$&p_reset"

* the common mode 20 mV higher moves P by 16/17 of it
alterparam vcm_shift=0.02
reset
op
let offset_shift = 1e3 * (v(xch.m) - v(xch.p))
let cm_slope = (offset_shift - $offset_text) * 1e-3 / (v(xch.p) - $p_text)
echo "cm_slope = $&cm_slope"
.endc
.end
