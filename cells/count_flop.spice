* Counter flip-flop

.subckt count_flop q q_b clk d reset_b vdd vss

* reset polarity
xrp reset reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; static, off the clock path
xrn reset reset_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* input stage, transparent while clk is low
xap mid_a d vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xaq x clk mid_a vdd sg13_lv_pmos w=0.6u l=0.13u           ; series pair, so twice the NMOS
xan x d vss vss sg13_lv_nmos w=0.3u l=0.13u

* precharged stage, evaluated on the rising edge
* Reset cuts the precharge and pulls y low, which holds q low while the clock is stopped.
xbr mid_b reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xbp y clk mid_b vdd sg13_lv_pmos w=0.6u l=0.13u
xbn y x mid_c vss sg13_lv_nmos w=0.5u l=0.13u             ; series pair sized for a fast evaluation
xbc mid_c clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xbz y reset vss vss sg13_lv_nmos w=0.3u l=0.13u

* output stage, gives the inverse of d
xcp s y vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcn s clk mid_d vss sg13_lv_nmos w=0.5u l=0.13u
xcc mid_d y vss vss sg13_lv_nmos w=0.5u l=0.13u

* outputs
xqp q s vdd vdd sg13_lv_pmos w=0.8u l=0.13u               ; drives the count logic
xqn q s vss vss sg13_lv_nmos w=0.4u l=0.13u
xnp q_b q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnn q_b q vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends count_flop
