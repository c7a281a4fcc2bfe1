* Reference input buffer

.subckt ref_buffer ref_in ref_b ref_buf vdd vss
xp1 ref_b ref_in vdd vdd sg13_lv_pmos w=1u l=0.13u      ; about 2 fF on the 50 ohm source
xn1 ref_b ref_in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 ref_buf ref_b vdd vdd sg13_lv_pmos w=2u l=0.13u     ; drives the pulse path, comparator clock and tracker
xn2 ref_buf ref_b vss vss sg13_lv_nmos w=1u l=0.13u
cw1 ref_b vss 2f                                      ; estimated wire load
cw2 ref_buf vss 5f                                    ; estimated wire load, three destinations
.ends ref_buffer
