* cosim_smoke: capo_null_cal RTL (Icarus, d_cosim) in ngspice.
* Needs `make logic` first (builds build/logic/capo_null_cal.vvp).
* No kit devices: the comparator is an ideal B-source that says CMP = 1
* (OUT above REF) while the TRIM code is above a threshold THR, so the
* search must end at floor(THR). THR = 37.3 for the first enable and 21.6
* for the later ones, so a stale result cannot pass for a fresh search.
* Time line (CLK rises at 0.1 us + k*0.2 us):
*   EN high 0.33 us .. 6.33 us   full search, expect DONE at 5.3 us, code 37
*   EN high 7.33 us .. 9.33 us   sleep in mid-search (bit 4 settle)
*   EN high 10.33 us .. 16 us    fresh search, expect DONE at 15.3 us, code 21

.param vdd=1.8

Vdd vdd 0 {vdd}

* 5 MHz clock with 2 ns edges through a series resistance, enable steps.
Vclk clk_src 0 PULSE(0 {vdd} 0.1u 2n 2n 98n 200n)
Rclk clk_src CLK 100
Cclk CLK 0 5f
Ven EN 0 PWL(0 0 0.33u 0 0.332u {vdd} 6.33u {vdd} 6.332u 0
+ 7.33u 0 7.332u {vdd} 9.33u {vdd} 9.332u 0 10.33u 0 10.332u {vdd})

* Ideal comparator on the TRIM code, with a 2 ns output edge.
Vthr thr 0 PWL(0 37.3 7u 37.3 7.01u 21.6)
Bcode code 0 V = (32*v(TRIM5_D) + 16*v(TRIM4_D) + 8*v(TRIM3_D) + 4*v(TRIM2_D)
+ + 2*v(TRIM1_D) + v(TRIM0_D)) / {vdd}
Bcmp cmp_raw 0 V = {vdd} * u(v(code) - v(thr))
Rcmp cmp_raw CMP_D 1k
Ccmp CMP_D 0 2p

* ---- the lines the top-level netlist uses (sim_args there: $ROOT/...) ----
* adc_bridge: one threshold at vdd/2 (in_low = in_high), so an edge never
* passes through the UNKNOWN state, which Verilog would see as a second
* posedge (0->x->1).
.model cal_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=0.1n fall_delay=0.1n
.model cal_logic d_cosim simulation="ivlng"
+ sim_args=["build/logic/capo_null_cal.vvp"] delay=1n
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1e-12 t_rise=2n t_fall=2n
acal_in [EN CLK CMP_D KEEP] [cal_en_d cal_clk_d cal_cmp_d cal_keep_d] cal_adc
Vkeep KEEP 0 0
acal [cal_en_d cal_clk_d cal_cmp_d cal_keep_d]
+ [cal_done_d cal_half_d cal_cal_d cal_amp_d cal_strobe_d
+  cal_trim5_d cal_trim4_d cal_trim3_d cal_trim2_d cal_trim1_d cal_trim0_d] cal_logic
acal_out [cal_done_d cal_half_d cal_cal_d cal_amp_d cal_strobe_d
+  cal_trim5_d cal_trim4_d cal_trim3_d cal_trim2_d cal_trim1_d cal_trim0_d]
+ [DONE_D HALF_D CAL_D AMP_D STROBE_D TRIM5_D TRIM4_D TRIM3_D TRIM2_D TRIM1_D TRIM0_D] cal_dac
* ---- end of top-level lines ----

.control
set num_threads=1
tran 1n 16u 0 2n
meas tran done1 when v(DONE_D)={0.5*vdd} rise=1
meas tran done2 when v(DONE_D)={0.5*vdd} rise=2
meas tran code1 find v(code) at=6.2u
meas tran code2 find v(code) at=15.9u
* after the sleep at 6.33 us: everything cleared, TRIM = 100000
meas tran code_sleep1 find v(code) at=6.6u
meas tran done_sleep1 find v(DONE_D) at=6.6u
meas tran half_sleep1 find v(HALF_D) at=6.6u
meas tran cal_sleep1 find v(CAL_D) at=6.6u
* mid-search: bit 5 decided at 9.3 us, then the sleep at 9.33 us
meas tran code_mid find v(code) at=9.32u
meas tran code_sleep2 find v(code) at=9.6u
meas tran cal_sleep2 find v(CAL_D) at=9.6u
meas tran strobe_sleep2 find v(STROBE_D) at=9.6u
* CAL rises one cycle after en_sync (wait start), first STROBE of run 3
let done1_us = done1 * 1e6
let done2_us = done2 * 1e6
let final_code1 = floor(code1 + 0.5)
let final_code2 = floor(code2 + 0.5)
let sleep_code = floor(code_sleep1 + 0.5)
let mid_code = floor(code_mid + 0.5)
let sleep2_code = floor(code_sleep2 + 0.5)
echo "cosim_smoke results"
print done1_us final_code1 sleep_code done_sleep1 half_sleep1 cal_sleep1
print mid_code sleep2_code cal_sleep2 strobe_sleep2
print done2_us final_code2
* (ngspice control lines take no + continuation, and < > redirect: use lt gt)
let ok1 = (final_code1 eq 37) and (abs(done1_us - 5.3) lt 0.02) and (sleep_code eq 32) and (done_sleep1 lt 0.1) and (cal_sleep1 lt 0.1)
let ok2 = (mid_code eq 16) and (sleep2_code eq 32) and (cal_sleep2 lt 0.1) and (strobe_sleep2 lt 0.1)
let ok3 = (final_code2 eq 21) and (abs(done2_us - 15.3) lt 0.02)
let ok = ok1 and ok2 and ok3
print ok
.endc
.end
