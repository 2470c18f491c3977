capo-null channel bench: two searches and a refresh with 40 mV applied, calibration and settling into 2 pF

.param vdd=1.8 vcm=0.4 vref=0.2 vdiff=0.04
.include spice/capo_null.spice

vdd vdd 0 {vdd}

* pins from 1 kOhm sources, vdiff between them from the start
vinp sp 0 {vcm+vdiff/2}
vinn sn 0 {vcm-vdiff/2}
rsp sp inp 1k
rsn sn inn 1k
vref ref_s 0 {vref}
rref ref_s ref 10

* 5 MHz clock, rising edges at 0.1 us + k 0.2 us
vclk clk_s 0 pulse(0 {vdd} 0.1u 2n 2n 98n 200n)
rclk clk_s clk 100

* first enable 10 ns before a clock edge (least settling before the msb),
* sleep after done, second enable 5 ns after an edge (longest wake-up), sleep again,
* and a third enable 5 ns after an edge
ven en_s 0 pwl(0 0 1.089u 0 1.091u {vdd} 7.2u {vdd} 7.202u 0 8.304u 0 8.306u {vdd}
+ 16u {vdd} 16.002u 0 16.504u 0 16.506u {vdd})
ren en_s en 100

* keep low through the first search, high from the first sleep on, so the second search sets
* valid and the third enable refreshes its code
vkeep keep_s 0 pwl(0 0 7.5u 0 7.502u {vdd})
rkeep keep_s keep 100

* drift of the op-amp's offset in the second sleep: 40 nA more drawn from Y, about what one step of the
* code moves from X to Y at tt (the offset rises by about a step), so the refresh must lower the code by one
idrift xdut.xch.y 0 pwl(0 0 16.2u 0 16.21u 40n)

xdut vdd 0 en clk keep inp inn ref out done capo_null
cl out 0 2p
cdone done 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en done out ref inp inn xdut.xch.m xdut.xch.p vdd#branch xdut.cal_d xdut.amp_d xdut.strobe_d xdut.trim5_d xdut.trim4_d xdut.trim3_d xdut.trim2_d xdut.trim1_d xdut.trim0_d
let tstop = 20.5e-6
let decision_s = 50e-9
let decisions = 6
let searches = 2
set strobe = xdut.strobe_d
.include benches/decision_steps.inc
if now < tstop
  echo "channel: the transient ended at $&now s, short of $&tstop s"
else
  wrdata channel.txt v(en) v(done) v(out) v(ref) v(inp) v(inn) v(xdut.xch.m) v(xdut.xch.p) i(vdd) v(xdut.cal_d) v(xdut.amp_d) v(xdut.strobe_d) v(xdut.trim5_d) v(xdut.trim4_d) v(xdut.trim3_d) v(xdut.trim2_d) v(xdut.trim1_d) v(xdut.trim0_d)
end
.endc
.end
