* capo-null top: the analog channel and the calibration logic in icarus through d_cosim

.include channel.spice

.subckt capo_null VDD VSS EN CLK KEEP INP INN REF OUT DONE

xch VDD VSS EN INP INN REF OUT CMP TRIM5_D TRIM4_D TRIM3_D TRIM2_D TRIM1_D TRIM0_D HALF_D CAL_D AMP_D STROBE_D channel

* logic bridges
* a single threshold keeps every edge out of the unknown state, which verilog would take as a second edge
.model cal_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
* the logic's outputs follow its inputs by 1 ns, under the routed netlist's 2.3 to 3 ns at the slow corner.
* At 0.1 ns most output events came later than the analog step that carried their input, so d_cosim cut
* that step short, and a retry of the cut step that failed went back behind the time Icarus had reached.
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/capo_null_cal.vvp"] delay=1n
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-12 t_rise=2n t_fall=2n
acal_in [EN CLK CMP KEEP] [dig_en dig_clk dig_cmp dig_keep] cal_adc
acal [dig_en dig_clk dig_cmp dig_keep] [dig_done dig_half dig_cal dig_amp dig_strobe dig_trim5 dig_trim4 dig_trim3 dig_trim2 dig_trim1 dig_trim0] cal_logic
acal_out [dig_done dig_half dig_cal dig_amp dig_strobe dig_trim5 dig_trim4 dig_trim3 dig_trim2 dig_trim1 dig_trim0]
+ [DONE_D HALF_D CAL_D AMP_D STROBE_D TRIM5_D TRIM4_D TRIM3_D TRIM2_D TRIM1_D TRIM0_D] cal_dac

* done pin buffer
xdone1p DONE_N DONE_D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ bridge load
xdone1n DONE_N DONE_D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bridge load
xdone2p DONE DONE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pin
xdone2n DONE DONE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pin

.ends capo_null
