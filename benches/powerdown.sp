capo-null powerdown bench: supply current in sleep, logic as kit cells with the clock running

.param vdd=1.89 vcm=0.3 vref=0.2
.include spice/channel.spice
.include build/flow/capo_null_cal_gates.spice

vdd vdd 0 {vdd}

* pins from 1 kOhm sources, 40 mV between them; their current is not counted
vinp sp 0 {vcm+0.02}
vinn sn 0 {vcm-0.02}
rsp sp inp 1k
rsn sn inn 1k
vref ref_s 0 {vref}
rref ref_s ref 10

* 5 MHz clock, rising edges at 0.1 us + k 0.2 us
vclk clk_s 0 pulse(0 {vdd} 0.1u 2n 2n 98n 200n)
rclk clk_s clk 100

* enable until done, sleep, enable again and sleep in the middle of the search
ven en_s 0 pwl(0 0 0.5u 0 0.502u {vdd} 6.6u {vdd} 6.602u 0 8.5u 0 8.502u {vdd} 10.2u {vdd} 10.202u 0)
ren en_s en 100

xch vdd 0 en inp inn ref out cmp trim5 trim4 trim3 trim2 trim1 trim0 half cal amp strobe channel
xlogic vdd 0 en clk cmp trim5 trim4 trim3 trim2 trim1 trim0 half cal amp strobe done capo_null_cal_gates
cl out 0 2p
cdone done 0 100f

.control
set num_threads=1
save vdd#branch done cal amp strobe half
tran 5n 12.5u 0 10n
meas tran done_high find v(done) at=6.5u
.include benches/measure/sleep_supply.inc
meas tran done_sleep find v(done) at=8.4u
meas tran logic_sleep max v(cal) from=11.4u to=12.4u
echo "done_before_sleep_v = $&done_high"
echo "done_in_sleep_v = $&done_sleep"
echo "cal_in_sleep_v = $&logic_sleep"
.endc
.end
