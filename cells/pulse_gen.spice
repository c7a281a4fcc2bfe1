* Injection pulse generator

.subckt pulse_gen ref_buf ref_b inj_en hold itune vbp inj vdd vss

* replica of one ring stage, rising input to falling output like the injected edge
xspa spa vbp vdd vdd sg13_lv_pmos w=20u l=1u       ; ring stage copy from here on
xsna sna itune vss vss sg13_lv_nmos w=10u l=1u
xmpa rep_n ref_buf spa vdd sg13_lv_pmos w=1.2u l=0.13u
xmna rep_n ref_buf sna vss sg13_lv_nmos w=0.6u l=0.13u
xlpa rep_n rep_p spa vdd sg13_lv_pmos w=0.6u l=0.13u
xlna rep_n rep_p sna vss sg13_lv_nmos w=0.3u l=0.13u
xspb spb vbp vdd vdd sg13_lv_pmos w=20u l=1u
xsnb snb itune vss vss sg13_lv_nmos w=10u l=1u
xmpb rep_p ref_b spb vdd sg13_lv_pmos w=1.2u l=0.13u
xmnb rep_p ref_b snb vss sg13_lv_nmos w=0.6u l=0.13u
xlpb rep_p rep_n spb vdd sg13_lv_pmos w=0.6u l=0.13u
xlnb rep_p rep_n snb vss sg13_lv_nmos w=0.3u l=0.13u

* next-stage gate load on both replica outputs
xdpa vdd rep_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; gates only, like the next stage's main inverter
xdna vss rep_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xdpb vdd rep_p vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xdnb vss rep_p vss vss sg13_lv_nmos w=0.6u l=0.13u
cwa rep_n vss 1.5f                                    ; same estimated wire load as a ring node
cwb rep_p vss 1.5f

* delayed reference, then two starved stages for the width
xid ref_d rep_n vdd vss sg13g2_inv_1
xs1p w1s ref_d s1p vdd sg13_lv_pmos w=1.2u l=0.13u    ; starved like a ring half-stage
xs1n w1s ref_d s1n vss sg13_lv_nmos w=0.6u l=0.13u
xs1sp s1p vbp vdd vdd sg13_lv_pmos w=10u l=1u     ; half current, stretches the pulse
xs1sn s1n itune vss vss sg13_lv_nmos w=5u l=1u
xs2p w2s w1s s2p vdd sg13_lv_pmos w=1.2u l=0.13u
xs2n w2s w1s s2n vss sg13_lv_nmos w=0.6u l=0.13u
xs2sp s2p vbp vdd vdd sg13_lv_pmos w=10u l=1u
xs2sn s2n itune vss vss sg13_lv_nmos w=5u l=1u
cws1 w1s vss 1.5f                                     ; estimated wire load
cws2 w2s vss 1.5f
xiw ref_dd_b w2s vdd vss sg13g2_inv_1

* gating and hold
xnp pulse_n ref_d ref_dd_b inj_en vdd vss sg13g2_nand3_1
xih hold_b hold vdd vss sg13g2_inv_1
xno inj pulse_n hold_b vdd vss sg13g2_nand2_1          ; switch on for the pulse or for hold
.ends pulse_gen
