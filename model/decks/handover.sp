capo-null model block: output step when the search hands the channel over to normal mode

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

* settle phase at a code near balance until CAL falls and HALF rises, as at DONE
vcal cal_s 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rcal cal_s cal 100
vhalf half_s 0 pwl(0 0 1u 0 1.002u {vdd})
rhalf half_s half 100
vlow lo_s 0 0
rlow lo_s lo 100
.include benches/trim_word.inc

xch vdd 0 en inp inn ref out cmp t5 t4 t3 t2 t1 t0 half cal lo lo channel
cl out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out ref inp inn
tran 1n 3u 0 1n
wrdata handover.txt v(out) v(ref) v(inp) v(inn)
echo "handover_written = 1"
.endc
.end
