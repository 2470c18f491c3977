* decision_steps: the channel bench's step control on a stand-in strobe, made by the same bridges
* A 200 ns clock with pulses of width passes through an adc_bridge and a dac_bridge with 2 ns edges, as the
* logic's STROBE does, and drives an RC load. The tests set the pulse height and width, tstop, the strobe's name
* the decisions in a search and the searches that use bypass.

.param vdd=1.8

vclk clk 0 pulse(0 {high} 100n 1n 1n {width} 200n)
.model stand_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
.model stand_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n
astand_in [clk] [dig_strobe] stand_adc
astand_out [dig_strobe] [strobe_d] stand_dac
rload strobe_d load 10k
cload load 0 1p

.control
set num_threads=1
save strobe_d load
let tstop = 1.05e-6
let decision_s = 50e-9
let decisions = 3
let searches = 9
set strobe = strobe_d
.include benches/decision_steps.inc
echo "stops = $&stops"
echo "end_s = $&now"
.endc
.end
