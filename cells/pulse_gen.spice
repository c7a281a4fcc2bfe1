* Injection pulse generator

.subckt pulse_gen ref_buf ref_b inj_en hold itune vbp inj vdd vss

* replica of three ring stages, rising input to falling output like the injected edge
* The two extra stages delay the pulse past the search's sampling instant, because a ring
* released from hold reaches its eighth edge about 1 ns sooner than a ring held in lock.
xsp1a sp1a vbp vdd vdd sg13_lv_pmos w=20u l=1u       ; ring stage copy from here on
xsn1a sn1a itune vss vss sg13_lv_nmos w=10u l=1u
xmp1a rep1_n ref_buf sp1a vdd sg13_lv_pmos w=1.2u l=0.13u
xmn1a rep1_n ref_buf sn1a vss sg13_lv_nmos w=0.6u l=0.13u
xlp1a rep1_n rep1_p sp1a vdd sg13_lv_pmos w=0.6u l=0.13u
xln1a rep1_n rep1_p sn1a vss sg13_lv_nmos w=0.3u l=0.13u
xsp1b sp1b vbp vdd vdd sg13_lv_pmos w=20u l=1u
xsn1b sn1b itune vss vss sg13_lv_nmos w=10u l=1u
xmp1b rep1_p ref_b sp1b vdd sg13_lv_pmos w=1.2u l=0.13u
xmn1b rep1_p ref_b sn1b vss sg13_lv_nmos w=0.6u l=0.13u
xlp1b rep1_p rep1_n sp1b vdd sg13_lv_pmos w=0.6u l=0.13u
xln1b rep1_p rep1_n sn1b vss sg13_lv_nmos w=0.3u l=0.13u
cw1a rep1_n vss 1.5f
cw1b rep1_p vss 1.5f
xsp2a sp2a vbp vdd vdd sg13_lv_pmos w=20u l=1u
xsn2a sn2a itune vss vss sg13_lv_nmos w=10u l=1u
xmp2a rep2_n rep1_p sp2a vdd sg13_lv_pmos w=1.2u l=0.13u
xmn2a rep2_n rep1_p sn2a vss sg13_lv_nmos w=0.6u l=0.13u
xlp2a rep2_n rep2_p sp2a vdd sg13_lv_pmos w=0.6u l=0.13u
xln2a rep2_n rep2_p sn2a vss sg13_lv_nmos w=0.3u l=0.13u
xsp2b sp2b vbp vdd vdd sg13_lv_pmos w=20u l=1u
xsn2b sn2b itune vss vss sg13_lv_nmos w=10u l=1u
xmp2b rep2_p rep1_n sp2b vdd sg13_lv_pmos w=1.2u l=0.13u
xmn2b rep2_p rep1_n sn2b vss sg13_lv_nmos w=0.6u l=0.13u
xlp2b rep2_p rep2_n sp2b vdd sg13_lv_pmos w=0.6u l=0.13u
xln2b rep2_p rep2_n sn2b vss sg13_lv_nmos w=0.3u l=0.13u
cw2a rep2_n vss 1.5f
cw2b rep2_p vss 1.5f
xsp3a sp3a vbp vdd vdd sg13_lv_pmos w=20u l=1u
xsn3a sn3a itune vss vss sg13_lv_nmos w=10u l=1u
xmp3a rep_n rep2_p sp3a vdd sg13_lv_pmos w=1.2u l=0.13u
xmn3a rep_n rep2_p sn3a vss sg13_lv_nmos w=0.6u l=0.13u
xlp3a rep_n rep_p sp3a vdd sg13_lv_pmos w=0.6u l=0.13u
xln3a rep_n rep_p sn3a vss sg13_lv_nmos w=0.3u l=0.13u
xsp3b sp3b vbp vdd vdd sg13_lv_pmos w=20u l=1u
xsn3b sn3b itune vss vss sg13_lv_nmos w=10u l=1u
xmp3b rep_p rep2_n sp3b vdd sg13_lv_pmos w=1.2u l=0.13u
xmn3b rep_p rep2_n sn3b vss sg13_lv_nmos w=0.6u l=0.13u
xlp3b rep_p rep_n sp3b vdd sg13_lv_pmos w=0.6u l=0.13u
xln3b rep_p rep_n sn3b vss sg13_lv_nmos w=0.3u l=0.13u
cw3a rep_n vss 1.5f
cw3b rep_p vss 1.5f

* next-stage gate load on the last replica outputs
xdpa vdd rep_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; gates only, like the next stage's main inverter
xdna vss rep_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xdpb vdd rep_p vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xdnb vss rep_p vss vss sg13_lv_nmos w=0.6u l=0.13u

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
