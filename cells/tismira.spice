.subckt tismira iref clk rst_n en range_5u out0 out1 out2 out3 done code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4 vdd vss

* ANALOG CORE
xcore iref en_core cal deliver az range code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4
+ sel0 sel1 sel2 sel3 park0 park1 park2 park3 cmp out0 out1 out2 out3 vdd vss tismira_analog

* INPUT BUFFERS
xin_clk clk vss vss vdd vdd clk_buffered sky130_fd_sc_hd__buf_1
xin_rst_n rst_n vss vss vdd vdd rst_n_buffered sky130_fd_sc_hd__buf_1
xin_en en vss vss vdd vdd en_buffered sky130_fd_sc_hd__buf_1
xen_core en_buffered vss vss vdd vdd en_core sky130_fd_sc_hd__buf_1
xin_range range_5u vss vss vdd vdd range_buffered sky130_fd_sc_hd__buf_1
xcmp cmp vss vss vdd vdd below sky130_fd_sc_hd__inv_1

* SEQUENCER
* The input bridge has one threshold at half the corner supply. With two thresholds a time point
* between them reads as unknown, and a clock passing through unknown counts as two rising edges.
* The output bridges get the 1 ns edges of a fast gate, so the kit buffers behind them set the
* real edges.
asample [range_buffered below en_buffered rst_n_buffered clk_buffered] [range_d below_d en_d rst_n_d clk_d] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
asequencer [range_d below_d en_d rst_n_d clk_d]
+ [range_out_d done_d deliver_d cal_d az_d park3_d park2_d park1_d park0_d sel3_d sel2_d sel1_d sel0_d code3_4_d code3_3_d code3_2_d code3_1_d
+ code3_0_d code2_4_d code2_3_d code2_2_d code2_1_d code2_0_d code1_4_d code1_3_d code1_2_d code1_1_d code1_0_d code0_4_d code0_3_d code0_2_d code0_1_d code0_0_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tismira_cal_cosim.vvp"]
adrive [range_out_d done_d deliver_d cal_d az_d park3_d park2_d park1_d park0_d sel3_d sel2_d sel1_d sel0_d code3_4_d code3_3_d code3_2_d code3_1_d
+ code3_0_d code2_4_d code2_3_d code2_2_d code2_1_d code2_0_d code1_4_d code1_3_d code1_2_d code1_1_d code1_0_d code0_4_d code0_3_d code0_2_d code0_1_d code0_0_d]
+ [range_a done_a deliver_a cal_a az_a park3_a park2_a park1_a park0_a sel3_a sel2_a sel1_a sel0_a code3_4_a code3_3_a code3_2_a code3_1_a
+ code3_0_a code2_4_a code2_3_a code2_2_a code2_1_a code2_0_a code1_4_a code1_3_a code1_2_a code1_1_a code1_0_a code0_4_a code0_3_a code0_2_a code0_1_a code0_0_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* OUTPUT BUFFERS
xout_range range_a vss vss vdd vdd range sky130_fd_sc_hd__buf_1
xout_done done_a vss vss vdd vdd done sky130_fd_sc_hd__buf_1
xout_deliver deliver_a vss vss vdd vdd deliver sky130_fd_sc_hd__buf_1
xout_cal cal_a vss vss vdd vdd cal sky130_fd_sc_hd__buf_1
xout_az az_a vss vss vdd vdd az sky130_fd_sc_hd__buf_1
xout_park3 park3_a vss vss vdd vdd park3 sky130_fd_sc_hd__buf_1
xout_park2 park2_a vss vss vdd vdd park2 sky130_fd_sc_hd__buf_1
xout_park1 park1_a vss vss vdd vdd park1 sky130_fd_sc_hd__buf_1
xout_park0 park0_a vss vss vdd vdd park0 sky130_fd_sc_hd__buf_1
xout_sel3 sel3_a vss vss vdd vdd sel3 sky130_fd_sc_hd__buf_1
xout_sel2 sel2_a vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_1
xout_sel1 sel1_a vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_1
xout_sel0 sel0_a vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_1
xout_code3_4 code3_4_a vss vss vdd vdd code3_4 sky130_fd_sc_hd__buf_1
xout_code3_3 code3_3_a vss vss vdd vdd code3_3 sky130_fd_sc_hd__buf_1
xout_code3_2 code3_2_a vss vss vdd vdd code3_2 sky130_fd_sc_hd__buf_1
xout_code3_1 code3_1_a vss vss vdd vdd code3_1 sky130_fd_sc_hd__buf_1
xout_code3_0 code3_0_a vss vss vdd vdd code3_0 sky130_fd_sc_hd__buf_1
xout_code2_4 code2_4_a vss vss vdd vdd code2_4 sky130_fd_sc_hd__buf_1
xout_code2_3 code2_3_a vss vss vdd vdd code2_3 sky130_fd_sc_hd__buf_1
xout_code2_2 code2_2_a vss vss vdd vdd code2_2 sky130_fd_sc_hd__buf_1
xout_code2_1 code2_1_a vss vss vdd vdd code2_1 sky130_fd_sc_hd__buf_1
xout_code2_0 code2_0_a vss vss vdd vdd code2_0 sky130_fd_sc_hd__buf_1
xout_code1_4 code1_4_a vss vss vdd vdd code1_4 sky130_fd_sc_hd__buf_1
xout_code1_3 code1_3_a vss vss vdd vdd code1_3 sky130_fd_sc_hd__buf_1
xout_code1_2 code1_2_a vss vss vdd vdd code1_2 sky130_fd_sc_hd__buf_1
xout_code1_1 code1_1_a vss vss vdd vdd code1_1 sky130_fd_sc_hd__buf_1
xout_code1_0 code1_0_a vss vss vdd vdd code1_0 sky130_fd_sc_hd__buf_1
xout_code0_4 code0_4_a vss vss vdd vdd code0_4 sky130_fd_sc_hd__buf_1
xout_code0_3 code0_3_a vss vss vdd vdd code0_3 sky130_fd_sc_hd__buf_1
xout_code0_2 code0_2_a vss vss vdd vdd code0_2 sky130_fd_sc_hd__buf_1
xout_code0_1 code0_1_a vss vss vdd vdd code0_1 sky130_fd_sc_hd__buf_1
xout_code0_0 code0_0_a vss vss vdd vdd code0_0 sky130_fd_sc_hd__buf_1
.ends tismira
