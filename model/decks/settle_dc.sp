capo-null model block: start error of the settle phase and the offset's common-mode slope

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

* a code near balance, so that OUT stays near REF and the anti-windup clamp stays off
.include benches/trim_word.inc

xch vdd 0 en inp inn ref out cmp t5 t4 t3 t2 t1 t0 lo cal lo lo channel
cl out 0 2p

.control
set num_threads=1
save out ref xch.p xch.m
op
let offset_balanced = 1e3 * (v(xch.m) - v(xch.p))
let out_balanced = 1e3 * (v(out) - v(ref))
let p_balanced = v(xch.p)
echo "offset_balanced_mv = $&offset_balanced"
echo "out_balanced_mv = $&out_balanced"
set offset_text = "$&offset_balanced"
set p_text = "$&p_balanced"

* the common mode 4 mV higher, about what 8 mV at the pins moves P, because the slope bends at 0.3 V
alterparam vcm_shift=0.004
reset
op
let offset_shift = 1e3 * (v(xch.m) - v(xch.p))
let cm_slope = (offset_shift - $offset_text) * 1e-3 / (v(xch.p) - $p_text)
echo "cm_slope = $&cm_slope"
.endc
.end
