* Output clock buffer

.subckt out_buffer inp inn clk_out vdd vss

* sense each polarity with the ring's own input load
xpp sp_b inp vdd vdd sg13_lv_pmos w=1.2u l=0.13u       ; same gate load as a ring stage input
xpn sp_b inp vss vss sg13_lv_nmos w=0.6u l=0.13u
xnp sn_b inn vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnn sn_b inn vss vss sg13_lv_nmos w=0.6u l=0.13u

* set on one polarity, reset on the other
xs1 set_q sp_b set_qb vdd vss sg13g2_nand2_1
xs2 set_qb sn_b set_q vdd vss sg13g2_nand2_1

* drive eight clock pins and 20 fF
xd1 drv_b set_q vdd vss sg13g2_inv_1
xd2 clk_out drv_b vdd vss sg13g2_inv_4
.ends out_buffer
