* Counter flip-flop with reset

.subckt count_flop q q_b clk d reset_b vdd vss

* Rising-edge single-phase flip-flop. The three stages hold their state on
* gate charge for up to half a clock period, which the divider's 200 MHz count
* and the stopped clock under reset both allow.

* reset polarity
xrp reset reset_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xrn reset reset_b vss vss sg13_lv_nmos w=0.42u l=0.13u

* sample d while clk is low
xp1 d1 d vdd vdd sg13_lv_pmos w=0.84u l=0.13u        ; two in series, twice the inverter width
xp2 a clk d1 vdd sg13_lv_pmos w=0.84u l=0.13u
xn1 a d vss vss sg13_lv_nmos w=0.42u l=0.13u

* precharge while clk is low, evaluate on its rise
xp3 b2 reset vdd vdd sg13_lv_pmos w=0.84u l=0.13u  ; cuts the precharge under reset
xp4 b clk b2 vdd sg13_lv_pmos w=0.84u l=0.13u
xn2 b a b1 vss sg13_lv_nmos w=0.6u l=0.13u           ; two in series, wider for the evaluation
xn3 b1 clk vss vss sg13_lv_nmos w=0.6u l=0.13u
xn4 b reset vss vss sg13_lv_nmos w=0.42u l=0.13u     ; holds b low under reset, so q_b is high

* output stage, transparent while clk is high
xp5 c b vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xn5 c clk c1 vss sg13_lv_nmos w=0.6u l=0.13u
xn6 c1 b vss vss sg13_lv_nmos w=0.6u l=0.13u

* static outputs
xp6 q c vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xn7 q c vss vss sg13_lv_nmos w=0.42u l=0.13u
xp7 q_b q vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xn8 q_b q vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends count_flop
