* Injection pulse generator

.subckt pulse_gen ref_buf ref_b inj_en hold vbp inj replica vdd vss

* copy vbp into a bias of its own
* The copy's drain sits on a diode of its own and nothing in this cell switches on
* itune or vbp, so the reference edges leave the ring's bias alone.
xcopy1 copy1 vbp vdd vdd sg13_lv_pmos w=1u l=1u               ; four restorer-master units in series, an eighth of itune
xcopy2 copy2 vbp copy1 vdd sg13_lv_pmos w=1u l=1u
xcopy3 copy3 vbp copy2 vdd sg13_lv_pmos w=1u l=1u
xcopy4 nbias vbp copy3 vdd sg13_lv_pmos w=1u l=1u
xmaster nbias nbias vss vss sg13_lv_nmos w=0.625u l=2.5u      ; one finger of the tuning master, same density

* sink and hold up the replica rail
* A rail with no standing current falls to vss between reference edges, and the
* replica's delay is then set by the rail's charging. The held-on pull-down keeps
* the rail near the running ring's rail.
xrsink rrail nbias vss vss sg13_lv_nmos w=1.875u l=2.5u ng=3  ; 0.375 of the tuning master, as stage 1's sink
xrload vdd vdd rrail vss sg13_lv_nmos w=0.3u l=0.13u          ; held-on ring latch pull-down, rail near the ring's

* repeat one ring stage
xpaa ra_n ref_buf vdd vdd sg13_lv_pmos w=1.2u l=0.13u         ; ring main inverter
xnaa ra_n ref_buf rrail vss sg13_lv_nmos w=0.6u l=0.13u
xlpaa ra_n ra_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u           ; ring latch
xlnaa ra_n ra_p rrail vss sg13_lv_nmos w=0.3u l=0.13u
xpab ra_p ref_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnab ra_p ref_b rrail vss sg13_lv_nmos w=0.6u l=0.13u
xlpab ra_p ra_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlnab ra_p ra_n rrail vss sg13_lv_nmos w=0.3u l=0.13u
cwra_n ra_n vss 1.5f                                          ; ring node wire estimate
cwra_p ra_p vss 1.5f

* restore the replica to full swing
* The input PMOS devices are on at the rail's level and off at vdd, so the keepers
* only have to hold the state, and no current flows between edges.
xrpa rout_b ra_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2      ; wide, so it trips well above the rail
xrpb rout ra_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xrna rout_b rout vss vss sg13_lv_nmos w=0.15u l=1u            ; cross-coupled keepers, far weaker than the inputs
xrnb rout rout_b vss vss sg13_lv_nmos w=0.15u l=1u
xrinv1 rep_b rout_b vdd vss sg13g2_inv_1
xrinv2 replica rep_b vdd vss sg13g2_inv_1

* sink and hold up the width rail
xwsink wrail nbias vss vss sg13_lv_nmos w=3.75u l=2.5u ng=6   ; twice the replica sink, sets the pulse width
xwload vdd vdd wrail vss sg13_lv_nmos w=0.3u l=0.13u          ; held-on ring latch pull-down

* delay by one width stage
xpwa w_n replica vdd vdd sg13_lv_pmos w=1.2u l=0.13u         ; ring stage sizes
xnwa w_n replica wrail vss sg13_lv_nmos w=0.6u l=0.13u
xlpwa w_n w_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlnwa w_n w_p wrail vss sg13_lv_nmos w=0.3u l=0.13u
xpwb w_p rep_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnwb w_p rep_b wrail vss sg13_lv_nmos w=0.6u l=0.13u
xlpwb w_p w_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlnwb w_p w_n wrail vss sg13_lv_nmos w=0.3u l=0.13u

* restore the width line
xwpa wout_b w_p vdd vdd sg13_lv_pmos w=1u l=0.13u            ; light load on the width stage
xwpb wout w_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xwna wout_b wout vss vss sg13_lv_nmos w=0.15u l=1u
xwnb wout wout_b vss vss sg13_lv_nmos w=0.15u l=1u
xwinv wid_b wout vdd vss sg13g2_inv_1

* keep hold to the end of the releasing cycle's pulse
* The latch closes on the reference's rise, before hold falls, and keeps the switch
* on until the width line ends that cycle's pulse, also with inj_en low. A ring
* released from hold then restarts where a tracked ring restarts.
xkeepset keep_set_n hold ref_b vdd vss sg13g2_nand2_1         ; latch open while the reference is low
xkeepclr keep_clr_n hold_b ref_b vdd vss sg13g2_nand2_1
xkeepq keep keep_set_n keep_b vdd vss sg13g2_nand2_1
xkeepqb keep_b keep_clr_n keep vdd vss sg13g2_nand2_1
xkeepn keep_n keep wid_b vdd vss sg13g2_nand2_1

* gate the pulse and join hold
xpulse pulse_n replica wid_b inj_en vdd vss sg13g2_nand3_1
xholdb hold_b hold vdd vss sg13g2_inv_1
xinj inj pulse_n keep_n hold_b vdd vss sg13g2_nand3_1         ; switch on for the pulse, hold or the kept hold
.ends pulse_gen
