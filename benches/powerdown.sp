capo-null powerdown bench: supply current in sleep, logic as kit cells with the clock running

.param vdd=1.89 vcm=0.3 vref=0.2 logic_state=1 keep_level=0
.include spice/channel.spice
.include build/flow/capo_null_cal_gates.spice

* the sleep current is below 1 uA, and at reltol=1e-3 the supply current between clock
* edges reads several uA off; a deck option, because one given in .control is lost at reset
.option reltol=1e-4

vdd vdd 0 {vdd}

* pins from 1 kOhm sources, 40 mV between them; their current is not counted
vinp sp 0 {vcm+0.02}
vinn sn 0 {vcm-0.02}
rsp sp inp 1k
rsn sn inn 1k
vref ref_s 0 {vref}
rref ref_s ref 10

* 5 MHz clock, low at the start, rising edges at 0.1 us + k 0.2 us
vclk clk_s 0 pulse(0 {vdd} 0.1u 2n 2n 98n 200n)
rclk clk_s clk 100

* enabled in the preset state for one rising edge, then sleep
ven en_s 0 pwl(0 {vdd} 0.25u {vdd} 0.252u 0)
ren en_s en 100

* KEEP low in the first two states and high in the third
vkeep keep_s 0 {keep_level * vdd}
rkeep keep_s keep 100

xch vdd 0 en inp inn ref out cmp trim5 trim4 trim3 trim2 trim1 trim0 half cal amp strobe channel
* state 1 holds the trim after DONE (code 100101), state 2 is the settle cycle of the
* second trial (code 110000), and state 3 holds the trim after DONE with VALID set; the
* operating point puts the channel in that state
xlogic vdd 0 en clk cmp keep trim5 trim4 trim3 trim2 trim1 trim0 half cal amp strobe done capo_null_cal_gates_preset state={logic_state} vpwr={vdd}
cl out 0 2p
cdone done 0 100f

.control
set num_threads=1
save vdd vdd#branch en done cal
tran 5n 1.7u 0 10n
alterparam logic_state=2
reset
save vdd vdd#branch en done cal
tran 5n 1.7u 0 10n
alterparam logic_state=3
alterparam keep_level=1
reset
save vdd vdd#branch en done cal trim2 trim0 xlogic.valid
tran 5n 1.7u 0 10n
.include benches/measure/sleep_supply.inc
.endc
.end
