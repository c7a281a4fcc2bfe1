* Tracker co-simulation view

* Model card written by benches/lib/build_tracker.sh
.include build/tracker/freq_tracker_model.spice

.subckt freq_tracker_dig ref_clk early rst_n freeze code0 code1 code2 code3 code4 code5 code6 code7
+ inj_en hold tap_sel0 tap_sel1 lock vdd vss

* Sense inputs at half supply
ainputs [ref_clk rst_n early freeze] [ref_clk_d rst_n_d early_d freeze_d] tracker_sense
.model tracker_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Run the RTL in Icarus
* d_cosim takes the module's inputs, then its outputs, in declaration order, each vector MSB first.
atracker [ref_clk_d rst_n_d early_d freeze_d]
+ [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d inj_en_d hold_d tap_sel1_d tap_sel0_d lock_d]
+ freq_tracker_vvp

* Drive the output buffers
aoutputs [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d inj_en_d hold_d tap_sel1_d tap_sel0_d lock_d]
+ [code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a inj_en_a hold_a tap_sel1_a tap_sel0_a lock_a]
+ tracker_drive
.model tracker_drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* Output drivers
xcode0 code0 code0_a vdd vss sg13g2_buf_1
xcode1 code1 code1_a vdd vss sg13g2_buf_1
xcode2 code2 code2_a vdd vss sg13g2_buf_1
xcode3 code3 code3_a vdd vss sg13g2_buf_1
xcode4 code4 code4_a vdd vss sg13g2_buf_1
xcode5 code5 code5_a vdd vss sg13g2_buf_1
xcode6 code6 code6_a vdd vss sg13g2_buf_1
xcode7 code7 code7_a vdd vss sg13g2_buf_1
xinj_en inj_en inj_en_a vdd vss sg13g2_buf_1
xhold hold hold_a vdd vss sg13g2_buf_1
xtap_sel0 tap_sel0 tap_sel0_a vdd vss sg13g2_buf_1
xtap_sel1 tap_sel1 tap_sel1_a vdd vss sg13g2_buf_1
xlock lock lock_a vdd vss sg13g2_buf_1

.ends freq_tracker_dig
