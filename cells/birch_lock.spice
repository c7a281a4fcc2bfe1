* Birch-Lock clock multiplier

.subckt birch_lock ref_in iref code0 code1 code2 code3 code4 code5 code6 code7 inj_en hold tap_sel0 tap_sel1
+ ref_clk early clk_out word_clk vdd vss
xref ref_in ref_b ref_clk vdd vss ref_buffer
xdac iref code0 code1 code2 code3 code4 code5 code6 code7 itune vdd vss tune_dac
xring itune inj vbp p1 n1 p2 n2 p3 n3 p4 n4 tap2 tap2_b tap4 tap4_b vdd vss ring_core
xpulse ref_clk ref_b inj_en hold vbp inj replica vdd vss pulse_gen
xdiv tap4 tap4_b hold clear count_flag flag_b word_clk vdd vss divider
xcmp ref_b ref_clk count_flag flag_b tap_sel0 tap_sel1 clear early vdd vss early_late
xout tap2 tap2_b clk_out vdd vss out_buffer
.ends birch_lock
