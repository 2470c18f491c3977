capo-null dc bench: closed-loop gain at the input pins and open-loop gain

.param vdd=1.8 vcm=0.4 vref=0.2
.include spice/channel.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 100

* pins from 1 kOhm sources, difference set by vdiff
.param vdiff=0.01
vinp sp 0 {vcm+vdiff/2}
vinn sn 0 {vcm-vdiff/2}
rsp sp inp 1k
rsn sn inn 1k
vref ref_s 0 {vref}
rref ref_s ref 10

* normal mode, trim at mid-scale
vlow lo_s 0 0
rlow lo_s lo 100
vhigh hi_s 0 {vdd}
rhigh hi_s hi 100
xch vdd 0 en inp inn ref out cmp hi lo lo lo lo lo lo lo lo lo channel
cl out 0 2p

.control
set num_threads=1
save out inp inn xch.p xch.m
op
set out1 = "$&v(out)"
let pins1_v = v(inp) - v(inn)
set pins1 = "$&pins1_v"
let amp1_v = v(xch.p) - v(xch.m)
set amp1 = "$&amp1_v"
alterparam vdiff=0.05
reset
op
let gain_v = (v(out) - $out1) / (v(inp) - v(inn) - $pins1)
let a0_v = (v(out) - $out1) / (v(xch.p) - v(xch.m) - $amp1)
let a0_db_v = 20 * log10(abs(a0_v))
echo "gain = $&gain_v"
echo "a0_db = $&a0_db_v"
.endc
.end
