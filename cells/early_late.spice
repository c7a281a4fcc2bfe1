* Early/late comparator

.subckt early_late ref_b ref_buf replica count_flag flag_b tap_sel0 tap_sel1 clear early vdd vss

* replica into a copy of the divider's input buffer
xibp rep_b replica vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; same gate load as the divider input
xibn rep_b replica vss vss sg13_lv_nmos w=0.6u l=0.13u
xic rep_clk rep_b vdd vss sg13g2_inv_1
xlp vdd rep_clk vdd vdd sg13_lv_pmos w=3.6u l=0.13u       ; clock pins of three more flip-flops
xln vss rep_clk vss vss sg13_lv_nmos w=3u l=0.13u

* copy of the flag flip-flop, reset while the reference is low
xcf tap0 tap0_b rep_clk vdd ref_buf vdd vss count_flop
xlo vss tap0 vss vss sg13_lv_nmos w=1u l=0.13u            ; latch input load, as on count_flag

* late tap
xl1p l1 tap0 vdd vdd sg13_lv_pmos w=0.3u l=0.3u           ; long channel, sets the dead band
xl1n l1 tap0 vss vss sg13_lv_nmos w=0.15u l=0.3u
xl2 l2 l1 vdd vss sg13g2_inv_1
xl3p l3 l2 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xl3n l3 l2 vss vss sg13_lv_nmos w=0.15u l=0.3u
xl4 tap_late l3 vdd vss sg13g2_inv_1

* centre tap from the reference, for the search
xc1 c1 ref_buf vdd vss sg13g2_dlygate4sd3_1
xc2 c2 c1 vdd vss sg13g2_dlygate4sd3_1
xc3 c3 c2 vdd vss sg13g2_dlygate4sd3_1
xc4 tap_centre c3 vdd vss sg13g2_dlygate4sd3_1

* tap select
xse sel_early tap_sel0 tap_sel1 vdd vss sg13g2_nor2_1
xne ne tap0 sel_early vdd vss sg13g2_nand2_1
xnc nc tap_centre tap_sel0 vdd vss sg13g2_nand2_1
xnl nl tap_late tap_sel1 vdd vss sg13g2_nand2_1
xclk clk_cmp ne nc nl vdd vss sg13g2_nand3_1

* flag path, the same gates as the select plus a fixed delay
* The replica rises about 250 ps after the zero-error instant at typical, so the flag is
* held back by that much to put the early tap just after it.
xfa fa count_flag vdd vdd vss sg13g2_nand2_1
xfb fb fa vdd vdd vdd vss sg13g2_nand3_1
xf1p f1 fb vdd vdd sg13_lv_pmos w=0.3u l=0.45u           ; long channel for a slow stage
xf1n f1 fb vss vss sg13_lv_nmos w=0.15u l=0.45u
xf2 flag_late f1 vdd vss sg13g2_inv_1
xga ga flag_b vdd vdd vss sg13g2_nand2_1
xgb gb ga vdd vdd vdd vss sg13g2_nand3_1
xg1p g1 gb vdd vdd sg13_lv_pmos w=0.3u l=0.45u
xg1n g1 gb vss vss sg13_lv_nmos w=0.15u l=0.45u
xg2 flag_b_late g1 vdd vss sg13g2_inv_1

* StrongARM latch
xmt tail clk_cmp vss vss sg13_lv_nmos w=2u l=0.13u       ; strong tail, inputs are full-swing logic
xm1 x1 flag_late tail vss sg13_lv_nmos w=1u l=0.13u
xm2 x2 flag_b_late tail vss sg13_lv_nmos w=1u l=0.13u
xm3 out_n out_p x1 vss sg13_lv_nmos w=0.5u l=0.13u
xm4 out_p out_n x2 vss sg13_lv_nmos w=0.5u l=0.13u
xm5 out_n out_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm6 out_p out_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xr1 out_n clk_cmp vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; precharge
xr2 out_p clk_cmp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xr3 x1 clk_cmp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xr4 x2 clk_cmp vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* SR latch holds the decision through precharge
xs1 early out_n early_b vdd vss sg13g2_nand2_1
xs2 early_b out_p early vdd vss sg13g2_nand2_1

* flag clear once the latch has decided
xdc clear clk_cmp vdd vss sg13g2_dlygate4sd3_1
.ends early_late
