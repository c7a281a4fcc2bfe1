* Tuning current DAC

.subckt tune_dac iref code0 code1 code2 code3 code4 code5 code6 code7 itune vdd vss

* Input mirror, 10 uA down to 2 uA
XNCIN iref iref in_mid vss sg13_lv_nmos w=160u l=2u ng=40
XNIN in_mid iref vss vss sg13_lv_nmos w=20u l=16u ng=5
XNCREF gate iref ref_mid vss sg13_lv_nmos w=32u l=2u ng=8
XNREF ref_mid iref vss vss sg13_lv_nmos w=4u l=16u ng=1

* PMOS diode, 50 units
XPDIODE gate gate vdd vdd sg13_lv_pmos w=50u l=6u ng=50

* Base, 210 units always on
XPBASE tailb gate vdd vdd sg13_lv_pmos w=210u l=6u ng=210
XPBON itune vss tailb vdd sg13_lv_pmos w=31.5u l=0.13u ng=13

* Bit sources
XPS0 tail0 gate vdd vdd sg13_lv_pmos w=1u l=6u ng=1
XPS1 tail1 gate vdd vdd sg13_lv_pmos w=2u l=6u ng=2
XPS2 tail2 gate vdd vdd sg13_lv_pmos w=4u l=6u ng=4
XPS3 tail3 gate vdd vdd sg13_lv_pmos w=8u l=6u ng=8
XPS4 tail4 gate vdd vdd sg13_lv_pmos w=16u l=6u ng=16
XPS5 tail5 gate vdd vdd sg13_lv_pmos w=32u l=6u ng=32
XPS6 tail6 gate vdd vdd sg13_lv_pmos w=64u l=6u ng=64
XPS7 tail7 gate vdd vdd sg13_lv_pmos w=128u l=6u ng=128

* Steering pairs
XPON0 itune on0 tail0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XPOFF0 dump off0 tail0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XPON1 itune on1 tail1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XPOFF1 dump off1 tail1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XPON2 itune on2 tail2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XPOFF2 dump off2 tail2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XPON3 itune on3 tail3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XPOFF3 dump off3 tail3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XPON4 itune on4 tail4 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XPOFF4 dump off4 tail4 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XPON5 itune on5 tail5 vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
XPOFF5 dump off5 tail5 vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
XPON6 itune on6 tail6 vdd sg13_lv_pmos w=9.6u l=0.13u ng=4
XPOFF6 dump off6 tail6 vdd sg13_lv_pmos w=9.6u l=0.13u ng=4
XPON7 itune on7 tail7 vdd sg13_lv_pmos w=19.2u l=0.13u ng=8
XPOFF7 dump off7 tail7 vdd sg13_lv_pmos w=19.2u l=0.13u ng=8

* Dump diode
XNDUMP dump dump vss vss sg13_lv_nmos w=8u l=1u ng=1

* Switch drive
XNA0 on0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPA0 on0 code0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNB0 off0 on0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPB0 off0 on0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNA1 on1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPA1 on1 code1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNB1 off1 on1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPB1 off1 on1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNA2 on2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPA2 on2 code2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNB2 off2 on2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPB2 off2 on2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNA3 on3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPA3 on3 code3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNB3 off3 on3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPB3 off3 on3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNA4 on4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPA4 on4 code4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNB4 off4 on4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPB4 off4 on4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNA5 on5 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPA5 on5 code5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNB5 off5 on5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPB5 off5 on5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNA6 on6 code6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPA6 on6 code6 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNB6 off6 on6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPB6 off6 on6 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNA7 on7 code7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPA7 on7 code7 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XNB7 off7 on7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPB7 off7 on7 vdd vdd sg13_lv_pmos w=0.45u l=0.13u

.ends
