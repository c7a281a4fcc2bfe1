* Shared-rail ring core

.subckt ring_core itune inj vbp p1 n1 p2 n2 p3 n3 p4 n4 tap2 tap2_b tap4 tap4_b vdd vss

* tuning master
xmaster itune itune vss vss sg13_lv_nmos w=5u l=2.5u ng=8       ; strong inversion, long for matching

* rail sinks
* Stage 1 has a rail of its own, because the injection switch pulls p1 to vss and
* would otherwise drag the rail that stages 2 to 4 run on.
xsink rail_n itune vss vss sg13_lv_nmos w=5.625u l=2.5u ng=9     ; 1.125 of the master, three stages
xsink1 rail_1 itune vss vss sg13_lv_nmos w=1.875u l=2.5u ng=3    ; 0.375 of the master, one stage

* restorer bias
xbias vbp itune vss vss sg13_lv_nmos w=2.5u l=2.5u ng=4          ; half the tuning current
xbias_master vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u              ; same size as a restorer tail

* injection switch and dummy
xinj p1 inj vss vss sg13_lv_nmos w=2u l=0.13u                    ; full gate drive to vss
xinj_dummy n1 vss vss vss sg13_lv_nmos w=2u l=0.13u              ; matches the switch load on n1

* stage 1 (inputs twisted)
xmp1a n1 n4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u                  ; main inverter, 2:1 for equal edges
xmn1a n1 n4 rail_1 vss sg13_lv_nmos w=0.6u l=0.13u
xlp1a n1 p1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u                  ; latch at half the main inverter
xln1a n1 p1 rail_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmp1b p1 p4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmn1b p1 p4 rail_1 vss sg13_lv_nmos w=0.6u l=0.13u
xlp1b p1 n1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln1b p1 n1 rail_1 vss sg13_lv_nmos w=0.3u l=0.13u

* stage 2
xmp2a n2 p1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmn2a n2 p1 rail_n vss sg13_lv_nmos w=0.6u l=0.13u
xlp2a n2 p2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln2a n2 p2 rail_n vss sg13_lv_nmos w=0.3u l=0.13u
xmp2b p2 n1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmn2b p2 n1 rail_n vss sg13_lv_nmos w=0.6u l=0.13u
xlp2b p2 n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln2b p2 n2 rail_n vss sg13_lv_nmos w=0.3u l=0.13u

* stage 3
xmp3a n3 p2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmn3a n3 p2 rail_n vss sg13_lv_nmos w=0.6u l=0.13u
xlp3a n3 p3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln3a n3 p3 rail_n vss sg13_lv_nmos w=0.3u l=0.13u
xmp3b p3 n2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmn3b p3 n2 rail_n vss sg13_lv_nmos w=0.6u l=0.13u
xlp3b p3 n3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln3b p3 n3 rail_n vss sg13_lv_nmos w=0.3u l=0.13u

* stage 4
xmp4a n4 p3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmn4a n4 p3 rail_n vss sg13_lv_nmos w=0.6u l=0.13u
xlp4a n4 p4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln4a n4 p4 rail_n vss sg13_lv_nmos w=0.3u l=0.13u
xmp4b p4 n3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmn4b p4 n3 rail_n vss sg13_lv_nmos w=0.6u l=0.13u
xlp4b p4 n4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xln4b p4 n4 rail_n vss sg13_lv_nmos w=0.3u l=0.13u

* estimated wire loads
cwp1 p1 vss 1.5f
cwn1 n1 vss 1.5f
cwp2 p2 vss 1.5f
cwn2 n2 vss 1.5f
cwp3 p3 vss 1.5f
cwn3 n3 vss 1.5f
cwp4 p4 vss 1.5f
cwn4 n4 vss 1.5f

* restorer to tap4
* Each restorer senses its pair with the opposite node on the diode side, so the
* inverter after the mirror output gives the named node's polarity.
xt4_tail t4_tail vbp vdd vdd sg13_lv_pmos w=1u l=1u                ; half the tuning current
xt4_pd t4_diode n4 t4_tail vdd sg13_lv_pmos w=0.5u l=0.13u        ; small gates, light ring load
xt4_pout t4_mid p4 t4_tail vdd sg13_lv_pmos w=0.5u l=0.13u
xt4_nd t4_diode t4_diode vss vss sg13_lv_nmos w=0.5u l=0.26u      ; mirror load
xt4_nout t4_mid t4_diode vss vss sg13_lv_nmos w=0.5u l=0.26u
xt4_ip tap4 t4_mid vdd vdd sg13_lv_pmos w=1u l=0.13u              ; to full swing
xt4_in tap4 t4_mid vss vss sg13_lv_nmos w=0.5u l=0.13u

* restorer to tap4_b
xt4b_tail t4b_tail vbp vdd vdd sg13_lv_pmos w=1u l=1u
xt4b_pd t4b_diode p4 t4b_tail vdd sg13_lv_pmos w=0.5u l=0.13u
xt4b_pout t4b_mid n4 t4b_tail vdd sg13_lv_pmos w=0.5u l=0.13u
xt4b_nd t4b_diode t4b_diode vss vss sg13_lv_nmos w=0.5u l=0.26u
xt4b_nout t4b_mid t4b_diode vss vss sg13_lv_nmos w=0.5u l=0.26u
xt4b_ip tap4_b t4b_mid vdd vdd sg13_lv_pmos w=1u l=0.13u
xt4b_in tap4_b t4b_mid vss vss sg13_lv_nmos w=0.5u l=0.13u

* restorer to tap2
xt2_tail t2_tail vbp vdd vdd sg13_lv_pmos w=1u l=1u
xt2_pd t2_diode n2 t2_tail vdd sg13_lv_pmos w=0.5u l=0.13u
xt2_pout t2_mid p2 t2_tail vdd sg13_lv_pmos w=0.5u l=0.13u
xt2_nd t2_diode t2_diode vss vss sg13_lv_nmos w=0.5u l=0.26u
xt2_nout t2_mid t2_diode vss vss sg13_lv_nmos w=0.5u l=0.26u
xt2_ip tap2 t2_mid vdd vdd sg13_lv_pmos w=1u l=0.13u
xt2_in tap2 t2_mid vss vss sg13_lv_nmos w=0.5u l=0.13u

* restorer to tap2_b
xt2b_tail t2b_tail vbp vdd vdd sg13_lv_pmos w=1u l=1u
xt2b_pd t2b_diode p2 t2b_tail vdd sg13_lv_pmos w=0.5u l=0.13u
xt2b_pout t2b_mid n2 t2b_tail vdd sg13_lv_pmos w=0.5u l=0.13u
xt2b_nd t2b_diode t2b_diode vss vss sg13_lv_nmos w=0.5u l=0.26u
xt2b_nout t2b_mid t2b_diode vss vss sg13_lv_nmos w=0.5u l=0.26u
xt2b_ip tap2_b t2b_mid vdd vdd sg13_lv_pmos w=1u l=0.13u
xt2b_in tap2_b t2b_mid vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends ring_core
