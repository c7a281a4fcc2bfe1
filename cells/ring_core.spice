* Injection-locked ring core

.subckt ring_core itune inj vbp p1 n1 p2 n2 p3 n3 p4 n4 vdd vss

* bias masters
xmbn itune itune vss vss sg13_lv_nmos w=8u l=1u       ; DAC load, weak inversion near 0.6 V at slow 0.9 V
xmbm vbp itune vss vss sg13_lv_nmos w=8u l=1u        ; copies itune into the PMOS master
xmbp vbp vbp vdd vdd sg13_lv_pmos w=16u l=1u         ; PMOS master, same L as the starving devices

* injection switch
xinj p1 inj vss vss sg13_lv_nmos w=2u l=0.13u        ; full-rail gate drive, pulls one polarity only

* stage 1 (inputs twisted)
xsp1a sp1a vbp vdd vdd sg13_lv_pmos w=20u l=1u   ; 1.25 of the master, sets 200 MHz near mid-code
xsn1a sn1a itune vss vss sg13_lv_nmos w=10u l=1u    ; 1.25 of the master
xmp1a n1 n4 sp1a vdd sg13_lv_pmos w=1.2u l=0.13u  ; main inverter, 2:1 for equal edges
xmn1a n1 n4 sn1a vss sg13_lv_nmos w=0.6u l=0.13u
xlp1a n1 p1 sp1a vdd sg13_lv_pmos w=0.6u l=0.13u  ; latch at half the main inverter
xln1a n1 p1 sn1a vss sg13_lv_nmos w=0.3u l=0.13u
xsp1b sp1b vbp vdd vdd sg13_lv_pmos w=20u l=1u
xsn1b sn1b itune vss vss sg13_lv_nmos w=10u l=1u
xmp1b p1 p4 sp1b vdd sg13_lv_pmos w=1.2u l=0.13u
xmn1b p1 p4 sn1b vss sg13_lv_nmos w=0.6u l=0.13u
xlp1b p1 n1 sp1b vdd sg13_lv_pmos w=0.6u l=0.13u
xln1b p1 n1 sn1b vss sg13_lv_nmos w=0.3u l=0.13u

* stage 2
xsp2a sp2a vbp vdd vdd sg13_lv_pmos w=20u l=1u
xsn2a sn2a itune vss vss sg13_lv_nmos w=10u l=1u
xmp2a n2 p1 sp2a vdd sg13_lv_pmos w=1.2u l=0.13u
xmn2a n2 p1 sn2a vss sg13_lv_nmos w=0.6u l=0.13u
xlp2a n2 p2 sp2a vdd sg13_lv_pmos w=0.6u l=0.13u
xln2a n2 p2 sn2a vss sg13_lv_nmos w=0.3u l=0.13u
xsp2b sp2b vbp vdd vdd sg13_lv_pmos w=20u l=1u
xsn2b sn2b itune vss vss sg13_lv_nmos w=10u l=1u
xmp2b p2 n1 sp2b vdd sg13_lv_pmos w=1.2u l=0.13u
xmn2b p2 n1 sn2b vss sg13_lv_nmos w=0.6u l=0.13u
xlp2b p2 n2 sp2b vdd sg13_lv_pmos w=0.6u l=0.13u
xln2b p2 n2 sn2b vss sg13_lv_nmos w=0.3u l=0.13u

* stage 3
xsp3a sp3a vbp vdd vdd sg13_lv_pmos w=20u l=1u
xsn3a sn3a itune vss vss sg13_lv_nmos w=10u l=1u
xmp3a n3 p2 sp3a vdd sg13_lv_pmos w=1.2u l=0.13u
xmn3a n3 p2 sn3a vss sg13_lv_nmos w=0.6u l=0.13u
xlp3a n3 p3 sp3a vdd sg13_lv_pmos w=0.6u l=0.13u
xln3a n3 p3 sn3a vss sg13_lv_nmos w=0.3u l=0.13u
xsp3b sp3b vbp vdd vdd sg13_lv_pmos w=20u l=1u
xsn3b sn3b itune vss vss sg13_lv_nmos w=10u l=1u
xmp3b p3 n2 sp3b vdd sg13_lv_pmos w=1.2u l=0.13u
xmn3b p3 n2 sn3b vss sg13_lv_nmos w=0.6u l=0.13u
xlp3b p3 n3 sp3b vdd sg13_lv_pmos w=0.6u l=0.13u
xln3b p3 n3 sn3b vss sg13_lv_nmos w=0.3u l=0.13u

* stage 4
xsp4a sp4a vbp vdd vdd sg13_lv_pmos w=20u l=1u
xsn4a sn4a itune vss vss sg13_lv_nmos w=10u l=1u
xmp4a n4 p3 sp4a vdd sg13_lv_pmos w=1.2u l=0.13u
xmn4a n4 p3 sn4a vss sg13_lv_nmos w=0.6u l=0.13u
xlp4a n4 p4 sp4a vdd sg13_lv_pmos w=0.6u l=0.13u
xln4a n4 p4 sn4a vss sg13_lv_nmos w=0.3u l=0.13u
xsp4b sp4b vbp vdd vdd sg13_lv_pmos w=20u l=1u
xsn4b sn4b itune vss vss sg13_lv_nmos w=10u l=1u
xmp4b p4 n3 sp4b vdd sg13_lv_pmos w=1.2u l=0.13u
xmn4b p4 n3 sn4b vss sg13_lv_nmos w=0.6u l=0.13u
xlp4b p4 n4 sp4b vdd sg13_lv_pmos w=0.6u l=0.13u
xln4b p4 n4 sn4b vss sg13_lv_nmos w=0.3u l=0.13u

* estimated wire loads
cwp1 p1 vss 1.5f
cwn1 n1 vss 1.5f
cwp2 p2 vss 1.5f
cwn2 n2 vss 1.5f
cwp3 p3 vss 1.5f
cwn3 n3 vss 1.5f
cwp4 p4 vss 1.5f
cwn4 n4 vss 1.5f

.ends ring_core
