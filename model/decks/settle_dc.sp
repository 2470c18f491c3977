capo-null model block: op-amp offset and trim in the settle phase of the search

.param vdd=1.8 vcm=0.4 vref=0.2 vdiff=0.04
.include spice/channel.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 100

vinp sp 0 {vcm+vdiff/2}
vinn sn 0 {vcm-vdiff/2}
rsp sp inp 1k
rsn sn inn 1k
vref ref_s 0 {vref}
rref ref_s ref 10

* settle phase: inputs shorted, loop closed
vcal cal_s 0 {vdd}
rcal cal_s cal 100
vlow lo_s 0 0
rlow lo_s lo 100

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

xch vdd 0 en inp inn ref out cmp t5 t4 t3 t2 t1 t0 half_n cal lo lo channel
cl out 0 2p

.control
set num_threads=1
save out ref xch.p xch.m

alterparam code=0
reset
op
let offset_code0 = 1e3 * (v(xch.m) - v(xch.p))
echo "offset_code0_mv = $&offset_code0"

alterparam code=31
reset
op
let offset_code31 = 1e3 * (v(xch.m) - v(xch.p))
echo "offset_code31_mv = $&offset_code31"

alterparam code=63
reset
op
let offset_code63 = 1e3 * (v(xch.m) - v(xch.p))
echo "offset_code63_mv = $&offset_code63"

alterparam code=32
reset
op
let offset_code32 = 1e3 * (v(xch.m) - v(xch.p))
let out_code32 = 1e3 * (v(out) - v(ref))
echo "offset_code32_mv = $&offset_code32"
echo "out_code32_mv = $&out_code32"

alterparam half=1
reset
op
let offset_half = 1e3 * (v(xch.m) - v(xch.p))
echo "offset_half_mv = $&offset_half"
.endc
.end
