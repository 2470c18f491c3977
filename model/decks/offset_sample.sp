capo-null model block: untrimmed op-amp offset of one mismatch sample, normal mode at the reset code

.param vdd=1.8 vcm=0.4 vref=0.2 vdiff=0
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

* normal mode with no input, so OUT rests near REF as in the settle phase; CAL stays low because the
* search's anti-windup clamp would pull OUT up and shorten a large negative offset
vlow lo_s 0 0
rlow lo_s lo 100

* the msb alone (code 32) against the five lower bits (code 31)
.include benches/trim_word.inc

xch vdd 0 en inp inn ref out cmp t5 t4 t3 t2 t1 t0 lo lo lo lo channel
cl out 0 2p

.control
set num_threads=1
save out ref xch.p xch.m
* noopiter skips the direct newton attempt, which this closed loop never passes, for gmin stepping
option noopiter
op
let offset_code32 = 1e3 * (v(xch.m) - v(xch.p))
echo "offset_code32_mv = $&offset_code32"

* code 31 by altering the sources in place, because a reset parses the channel again
let trim_on_v = @vdd[dc]
set trim_on = "$&trim_on_v"
alter vt5 dc = 0
foreach bit 4 3 2 1 0
  alter vt$bit dc = $trim_on
end
op
let offset_code31 = 1e3 * (v(xch.m) - v(xch.p))
echo "offset_code31_mv = $&offset_code31"
.endc
.end
