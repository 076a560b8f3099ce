* Sequencer under d_cosim

.subckt sequencer clk rst_n start en dec lna_en pass done count0 count1 count2 count3 count4 count5 vdd vss

* Buffer the inputs
* Kit buffers keep every analog driver off the bridges, and buf_1 is enough
* because each one drives only a bridge input.
xinclk clk_buf clk vdd vss sg13g2_buf_1
xinrst rst_buf rst_n vdd vss sg13g2_buf_1
xinstart start_buf start vdd vss sg13g2_buf_1
xinen en_buf en vdd vss sg13g2_buf_1
xindec dec_buf dec vdd vss sg13g2_buf_1

* Convert to logic
* One threshold at mid supply, because an unknown band would give clk two
* rising edges (0 to x and x to 1) in the simulator.
ainputs [clk_buf rst_buf start_buf en_buf dec_buf] [clk_d rst_d start_d en_d dec_d] sequencer_adc
.model sequencer_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the RTL in Icarus
* Both vectors are most significant bit first, as in rtl/sequencer_cosim.sv.
acore [clk_d rst_d start_d en_d dec_d] [running_d drive_d pass_d done_d count5_d count4_d count3_d count2_d count1_d count0_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=10p

* Convert back to levels
aoutputs [drive_d pass_d done_d count0_d count1_d count2_d count3_d count4_d count5_d] [drive_a pass_a done_a count0_a count1_a count2_a count3_a count4_a count5_a] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p

* Convert the test flag
* An unknown running reads as low, so that before the RTL has run (in an
* operating point) lna_en follows en.
arunning [running_d] [running_a] sequencer_dac_running
.model sequencer_dac_running dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=10p t_fall=10p

* Select the enable
* A kit mux passes en to lna_en whenever no test runs, so the LNA turns on
* with the clock stopped.
xenmux lna_en_a en_buf drive_a running_a vdd vss sg13g2_mux2_1

* Buffer the outputs
* buf_1 drives the bias enable and the test pins, a few gates each.
xoutlna lna_en lna_en_a vdd vss sg13g2_buf_1
xoutpass pass pass_a vdd vss sg13g2_buf_1
xoutdone done done_a vdd vss sg13g2_buf_1
xoutc0 count0 count0_a vdd vss sg13g2_buf_1
xoutc1 count1 count1_a vdd vss sg13g2_buf_1
xoutc2 count2 count2_a vdd vss sg13g2_buf_1
xoutc3 count3 count3_a vdd vss sg13g2_buf_1
xoutc4 count4 count4_a vdd vss sg13g2_buf_1
xoutc5 count5 count5_a vdd vss sg13g2_buf_1

* Wire loads
cwclk clk_buf vss 5f $ estimated wire load
cwrst rst_buf vss 2f $ estimated wire load
cwstart start_buf vss 2f $ estimated wire load
cwen en_buf vss 2f $ estimated wire load
cwdec dec_buf vss 2f $ estimated wire load
cwlna lna_en_a vss 2f $ estimated wire load
cwpass pass_a vss 2f $ estimated wire load
cwdone done_a vss 2f $ estimated wire load
cwc0 count0_a vss 2f $ estimated wire load
cwc1 count1_a vss 2f $ estimated wire load
cwc2 count2_a vss 2f $ estimated wire load
cwc3 count3_a vss 2f $ estimated wire load
cwc4 count4_a vss 2f $ estimated wire load
cwc5 count5_a vss 2f $ estimated wire load

.ends sequencer
