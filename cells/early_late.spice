* Early/late comparator

.subckt early_late ref_b ref_buf count_flag flag_b tap_sel0 tap_sel1 clear early vdd vss

* copies of the pulse path's gates, without the replica stage
xc1 c1 ref_b vdd vss sg13g2_inv_1
xc2 c2 c1 vdd vdd vdd vss sg13g2_nand3_1
xc3 c3 c2 vdd vdd vss sg13g2_nand2_1

* copy of the flag flip-flop, cleared just after the reference falls
xcf tap0 tap0_b c3 vdd copy_rst_b vdd vss sg13g2_dfrbp_1
xcd ref_late ref_b vdd vss sg13g2_dlygate4sd3_1
xci ref_late_b ref_late vdd vss sg13g2_inv_1
xcr copy_rst_b ref_b ref_late_b vdd vss sg13g2_nand2_1

* centre tap for the search, early and late taps for tracking
xt1 t1b tap0 vdd vss sg13g2_inv_1
xt2 tap_centre t1b vdd vss sg13g2_inv_1
xl1 ld1 t1b vdd vss sg13g2_inv_1                  ; fan-out load
xte tap_early tap_centre vdd vss sg13g2_dlygate4sd3_1
xtl late_d tap_early vdd vss sg13g2_dlygate4sd3_1
xt3 t3b late_d vdd vss sg13g2_inv_1
xt4 tap_late t3b vdd vss sg13g2_inv_1             ; dead band of about 250 ps at typical, over one code step
xms clk_cmp tap_early tap_centre tap_late tap_late tap_sel0 tap_sel1 vdd vss sg13g2_mux4_1

* StrongARM latch
xmt tail clk_cmp vss vss sg13_lv_nmos w=2u l=0.13u       ; strong tail, inputs are full-swing logic
xm1 x1 count_flag tail vss sg13_lv_nmos w=1u l=0.13u
xm2 x2 flag_b tail vss sg13_lv_nmos w=1u l=0.13u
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
