* Divide-by-8 with count flag

.subckt divider count_in dummy_in hold clear count_flag flag_b word_clk vdd vss

* input buffer, and the same load on the other ring polarity
xibp cnt_b count_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u   ; a ring stage's input load
xibn cnt_b count_in vss vss sg13_lv_nmos w=0.6u l=0.13u
xidp dummy_b dummy_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xidn dummy_b dummy_in vss vss sg13_lv_nmos w=0.6u l=0.13u
xic cnt_clk cnt_b vdd vss sg13g2_inv_1

* clears
xih hold_b hold vdd vss sg13g2_inv_1
xfr flag_rst_b hold clear vdd vss sg13g2_nor2_1

* three-bit synchronous counter
xq0 q0 q0_b cnt_clk q0_b hold_b vdd vss count_flop
xq1 q1 q1_b cnt_clk d1 hold_b vdd vss count_flop
xq2 q2 q2_b cnt_clk d2 hold_b vdd vss count_flop
xx1 d1 q0 q1 vdd vss sg13g2_xor2_1
xa01 q01 q0 q1 vdd vss sg13g2_and2_1
xx2 d2 q01 q2 vdd vss sg13g2_xor2_1

* sticky flag, set on the edge that wraps the count
xa012 wrap q01 q2 vdd vss sg13g2_and2_1
xfo dflag wrap count_flag vdd vss sg13g2_or2_1
xfl count_flag flag_b cnt_clk dflag flag_rst_b vdd vss count_flop

* word clock driver for eight flip-flop clock pins
xw1 word_b q2 vdd vss sg13g2_inv_1
xw2 word_clk word_b vdd vss sg13g2_inv_2
.ends divider
