* Tuning current DAC

.subckt tune_dac iref code0 code1 code2 code3 code4 code5 code6 code7 itune vdd vss

* Scale iref down to 2 uA
* Cascode both sides so that the lower devices sit at the same drain voltage. A plain
* mirror runs 5 to 8 % high at 1.2 V and above, because its output follows the gate line.
XN_INPUT_CASCODE iref iref input_mid vss sg13_lv_nmos w=160u l=2u ng=40 $ five output cascodes
XN_INPUT input_mid iref vss vss sg13_lv_nmos w=20u l=16u ng=5 $ five output devices, 10 uA
XN_MIRROR_CASCODE gate iref mirror_mid vss sg13_lv_nmos w=32u l=2u ng=8 $ wide and short, mid node 0.15 to 0.25 V
XN_MIRROR mirror_mid iref vss vss sg13_lv_nmos w=4u l=16u ng=1 $ long for low DIBL, 2 uA

* Bias the gate line
XP_DIODE gate gate vdd vdd sg13_lv_pmos w=50u l=6u ng=50 $ 50 units

* Source the base
* Route the base through an always-on switch like the bits. With its drain on itune, a
* step from 64 to 192 kicked the gate line by 100 uV (1.3 LSB), decaying over about 450 ns.
XP_BASE tail_base gate vdd vdd sg13_lv_pmos w=210u l=6u ng=210 $ 210 units
XP_BASE_SWITCH itune vss tail_base vdd sg13_lv_pmos w=48.3u l=0.2u ng=13 $ 0.23 um a unit, as the bits

* Source the bits
* Build every source from the same 1 um by 6 um finger, one instance a bit. The kit draws
* its width error once an instance, and equal fingers keep narrow-width shifts out of the weights.
XP_SOURCE0 tail0 gate vdd vdd sg13_lv_pmos w=1u l=6u ng=1 $ 1 unit, 40 nA, 6 um2
XP_SOURCE1 tail1 gate vdd vdd sg13_lv_pmos w=2u l=6u ng=2 $ 2 units
XP_SOURCE2 tail2 gate vdd vdd sg13_lv_pmos w=4u l=6u ng=4 $ 4 units
XP_SOURCE3 tail3 gate vdd vdd sg13_lv_pmos w=8u l=6u ng=8 $ 8 units
XP_SOURCE4 tail4 gate vdd vdd sg13_lv_pmos w=16u l=6u ng=16 $ 16 units
XP_SOURCE5 tail5 gate vdd vdd sg13_lv_pmos w=32u l=6u ng=32 $ 32 units
XP_SOURCE6 tail6 gate vdd vdd sg13_lv_pmos w=64u l=6u ng=64 $ 64 units
XP_SOURCE7 tail7 gate vdd vdd sg13_lv_pmos w=128u l=6u ng=128 $ 128 units

* Steer each bit to itune or to the dump
* Scale the switches with the weight so that every tail sits at the same voltage. Keep
* them 0.2 um long, because at 0.13 um their DIBL lets the tails follow itune, and a
* full-scale step then kicks the gate line by 0.3 LSB at the fast corner.
XP_ITUNE0 itune itune_gate0 tail0 vdd sg13_lv_pmos w=0.23u l=0.2u ng=1 $ 0.23 um a unit
XP_DUMP0 dump dump_gate0 tail0 vdd sg13_lv_pmos w=0.23u l=0.2u ng=1
XP_ITUNE1 itune itune_gate1 tail1 vdd sg13_lv_pmos w=0.46u l=0.2u ng=1
XP_DUMP1 dump dump_gate1 tail1 vdd sg13_lv_pmos w=0.46u l=0.2u ng=1
XP_ITUNE2 itune itune_gate2 tail2 vdd sg13_lv_pmos w=0.92u l=0.2u ng=1
XP_DUMP2 dump dump_gate2 tail2 vdd sg13_lv_pmos w=0.92u l=0.2u ng=1
XP_ITUNE3 itune itune_gate3 tail3 vdd sg13_lv_pmos w=1.84u l=0.2u ng=1
XP_DUMP3 dump dump_gate3 tail3 vdd sg13_lv_pmos w=1.84u l=0.2u ng=1
XP_ITUNE4 itune itune_gate4 tail4 vdd sg13_lv_pmos w=3.68u l=0.2u ng=1
XP_DUMP4 dump dump_gate4 tail4 vdd sg13_lv_pmos w=3.68u l=0.2u ng=1
XP_ITUNE5 itune itune_gate5 tail5 vdd sg13_lv_pmos w=7.36u l=0.2u ng=2
XP_DUMP5 dump dump_gate5 tail5 vdd sg13_lv_pmos w=7.36u l=0.2u ng=2
XP_ITUNE6 itune itune_gate6 tail6 vdd sg13_lv_pmos w=14.72u l=0.2u ng=4
XP_DUMP6 dump dump_gate6 tail6 vdd sg13_lv_pmos w=14.72u l=0.2u ng=4
XP_ITUNE7 itune itune_gate7 tail7 vdd sg13_lv_pmos w=29.44u l=0.2u ng=8
XP_DUMP7 dump dump_gate7 tail7 vdd sg13_lv_pmos w=29.44u l=0.2u ng=8

* Sink the unused bits
XN_DUMP dump dump vss vss sg13_lv_nmos w=8u l=1u ng=1 $ as the ring master, holds the dump near itune

* Drive each pair with the code and its complement
XN_INVERT0 itune_gate0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_INVERT0 itune_gate0 code0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN_RESTORE0 dump_gate0 itune_gate0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_RESTORE0 dump_gate0 itune_gate0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN_INVERT1 itune_gate1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_INVERT1 itune_gate1 code1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN_RESTORE1 dump_gate1 itune_gate1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_RESTORE1 dump_gate1 itune_gate1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN_INVERT2 itune_gate2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_INVERT2 itune_gate2 code2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN_RESTORE2 dump_gate2 itune_gate2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_RESTORE2 dump_gate2 itune_gate2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN_INVERT3 itune_gate3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_INVERT3 itune_gate3 code3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN_RESTORE3 dump_gate3 itune_gate3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_RESTORE3 dump_gate3 itune_gate3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN_INVERT4 itune_gate4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_INVERT4 itune_gate4 code4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN_RESTORE4 dump_gate4 itune_gate4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_RESTORE4 dump_gate4 itune_gate4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN_INVERT5 itune_gate5 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_INVERT5 itune_gate5 code5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN_RESTORE5 dump_gate5 itune_gate5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_RESTORE5 dump_gate5 itune_gate5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN_INVERT6 itune_gate6 code6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_INVERT6 itune_gate6 code6 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN_RESTORE6 dump_gate6 itune_gate6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_RESTORE6 dump_gate6 itune_gate6 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN_INVERT7 itune_gate7 code7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_INVERT7 itune_gate7 code7 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XN_RESTORE7 dump_gate7 itune_gate7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XP_RESTORE7 dump_gate7 itune_gate7 vdd vdd sg13_lv_pmos w=0.45u l=0.13u

.ends
