Birch-Lock divider against the standard-cell divider

* Standard-cell divider for comparison

.subckt divider_std count_in dummy_in hold clear count_flag flag_b word_clk vdd vss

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
xq0 q0 q0_b cnt_clk q0_b hold_b vdd vss sg13g2_dfrbp_1
xq1 q1 q1_b cnt_clk d1 hold_b vdd vss sg13g2_dfrbp_1
xq2 q2 q2_b cnt_clk d2 hold_b vdd vss sg13g2_dfrbp_1
xx1 d1 q0 q1 vdd vss sg13g2_xor2_1
xa01 q01 q0 q1 vdd vss sg13g2_and2_1
xx2 d2 q01 q2 vdd vss sg13g2_xor2_1

* sticky flag, set on the edge that wraps the count
xa012 wrap q01 q2 vdd vss sg13g2_and2_1
xfo dflag wrap count_flag vdd vss sg13g2_or2_1
xfl count_flag flag_b cnt_clk dflag flag_rst_b vdd vss sg13g2_dfrbp_1

* word clock driver for eight flip-flop clock pins
xw1 word_b q2 vdd vss sg13g2_inv_1
xw2 word_clk word_b vdd vss sg13g2_inv_2
.ends divider_std

* Supply
vdd vdd 0 {vdd}

* Restored ring tap at 200 MHz
vclk clk 0 pulse(0 {vdd} 2n 0.15n 0.15n 2.35n 5n)
vclkb clk_b 0 pulse({vdd} 0 2n 0.15n 0.15n 2.35n 5n)

* Hold released at 10 ns and again at 150 ns, a clear pulse at 80 ns
vhold hold 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0)
vclear clear 0 pwl(0 0 80n 0 80.1n {vdd} 81n {vdd} 81.1n 0)

* Dividers under test
xnew clk clk_b hold clear flag_new flag_b_new word_new vdd 0 divider
xstd clk clk_b hold clear flag_std flag_b_std word_std vdd 0 divider_std

* Word clock loads, eight clock pins and 20 fF each
xln1 yn1 word_new vdd 0 sg13g2_inv_1
xln2 yn2 word_new vdd 0 sg13g2_inv_1
xln3 yn3 word_new vdd 0 sg13g2_inv_1
xln4 yn4 word_new vdd 0 sg13g2_inv_1
xln5 yn5 word_new vdd 0 sg13g2_inv_1
xln6 yn6 word_new vdd 0 sg13g2_inv_1
xln7 yn7 word_new vdd 0 sg13g2_inv_1
xln8 yn8 word_new vdd 0 sg13g2_inv_1
cwn word_new 0 20f
xls1 ys1 word_std vdd 0 sg13g2_inv_1
xls2 ys2 word_std vdd 0 sg13g2_inv_1
xls3 ys3 word_std vdd 0 sg13g2_inv_1
xls4 ys4 word_std vdd 0 sg13g2_inv_1
xls5 ys5 word_std vdd 0 sg13g2_inv_1
xls6 ys6 word_std vdd 0 sg13g2_inv_1
xls7 ys7 word_std vdd 0 sg13g2_inv_1
xls8 ys8 word_std vdd 0 sg13g2_inv_1
cws word_std 0 20f

.control
set num_threads=1
option method=gear reltol=1e-4
save clk flag_new flag_std word_new word_std
tran 10p 200n 0 20p

* Write the edges for divider.py
wrdata divider.txt v(clk) v(flag_new) v(flag_std) v(word_new) v(word_std)
.endc
.end
