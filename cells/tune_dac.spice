* Tuning current DAC

.subckt tune_dac iref code0 code1 code2 code3 code4 code5 code6 code7 itune vdd vss

* Scale iref down to 2 uA
* Cascode both sides so that the lower devices sit at the same drain voltage. A plain
* mirror runs 5 to 8 % high at 1.2 V and above, because its output follows the gate line.
XN_INPUT_CASCODE iref iref input_mid vss sg13_lv_nmos w=160u l=2u ng=40 $ five output cascodes
XN_INPUT input_mid iref vss vss sg13_lv_nmos w=20u l=16u ng=5 $ five output devices, 10 uA
XN_MIRROR_CASCODE gate iref mirror_mid vss sg13_lv_nmos w=32u l=2u ng=8 $ wide and short, mid node 0.15 to 0.25 V
XN_MIRROR mirror_mid iref vss vss sg13_lv_nmos w=4u l=16u ng=1 $ long for low DIBL, 2 uA
XN_CASCODE_BIAS_CASCODE cascode iref cascode_mid vss sg13_lv_nmos w=32u l=2u ng=8 $ as the gate-line branch
XN_CASCODE_BIAS cascode_mid iref vss vss sg13_lv_nmos w=4u l=16u ng=1 $ 2 uA

* Bias the cascode line
* Run the bias diode at about 16 times a cascode's current density, so that every
* source tail sits some 0.15 V under vdd and the sources stay saturated.
XP_CASCODE_BIAS cascode cascode vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ 2 uA, cascode length

* Bias the gate line
* Cascode the diode like the sources, so that its tail matches theirs.
XP_DIODE diode_tail gate vdd vdd sg13_lv_pmos w=57u l=6u ng=57 $ 57 units at 2 uA, 35 nA a unit
XP_DIODE_CASCODE gate cascode diode_tail vdd sg13_lv_pmos w=8.55u l=0.5u ng=1 $ 0.15 um a unit

* Source the base and the bits
* Build every source from the same 1 um by 6 um finger, one instance a bit. The kit draws
* its width error once an instance, and equal fingers keep narrow-width shifts out of the weights.
XP_SOURCE_BASE tail_base gate vdd vdd sg13_lv_pmos w=240u l=6u ng=240 $ 240 units, code 0 at 8.42 uA
XP_SOURCE_0 tail_0 gate vdd vdd sg13_lv_pmos w=1u l=6u ng=1 $ 1 unit, 6 um2
XP_SOURCE_1 tail_1 gate vdd vdd sg13_lv_pmos w=2u l=6u ng=2 $ 2 units
XP_SOURCE_2 tail_2 gate vdd vdd sg13_lv_pmos w=4u l=6u ng=4 $ 4 units
XP_SOURCE_3 tail_3 gate vdd vdd sg13_lv_pmos w=8u l=6u ng=8 $ 8 units
XP_SOURCE_4 tail_4 gate vdd vdd sg13_lv_pmos w=16u l=6u ng=16 $ 16 units
XP_SOURCE_5 tail_5 gate vdd vdd sg13_lv_pmos w=32u l=6u ng=32 $ 32 units
XP_SOURCE_6 tail_6 gate vdd vdd sg13_lv_pmos w=64u l=6u ng=64 $ 64 units
XP_SOURCE_7 tail_7 gate vdd vdd sg13_lv_pmos w=128u l=6u ng=128 $ 128 units

* Cascode every source
* The cascodes keep each tail still when itune moves with the code, because a tail
* that follows itune kicks the gate line through the source's gate-drain capacitance.
XP_CASCODE_BASE mid_base cascode tail_base vdd sg13_lv_pmos w=36u l=0.5u ng=4 $ 0.15 um a unit
XP_CASCODE_0 mid_0 cascode tail_0 vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XP_CASCODE_1 mid_1 cascode tail_1 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XP_CASCODE_2 mid_2 cascode tail_2 vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
XP_CASCODE_3 mid_3 cascode tail_3 vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
XP_CASCODE_4 mid_4 cascode tail_4 vdd sg13_lv_pmos w=2.4u l=0.5u ng=1
XP_CASCODE_5 mid_5 cascode tail_5 vdd sg13_lv_pmos w=4.8u l=0.5u ng=1
XP_CASCODE_6 mid_6 cascode tail_6 vdd sg13_lv_pmos w=9.6u l=0.5u ng=1
XP_CASCODE_7 mid_7 cascode tail_7 vdd sg13_lv_pmos w=19.2u l=0.5u ng=2

* Steer each bit to itune or to the dump
* Route the base through an always-on switch like the bits, so that every
* branch carries the same drop. The two smallest switches are held at the minimum width.
XP_BASE_SWITCH itune vss mid_base vdd sg13_lv_pmos w=19.2u l=0.2u ng=2 $ 0.08 um a unit
XP_ITUNE0 itune itune_gate0 mid_0 vdd sg13_lv_pmos w=0.15u l=0.2u ng=1
XP_DUMP0 dump dump_gate0 mid_0 vdd sg13_lv_pmos w=0.15u l=0.2u ng=1
XP_ITUNE1 itune itune_gate1 mid_1 vdd sg13_lv_pmos w=0.16u l=0.2u ng=1
XP_DUMP1 dump dump_gate1 mid_1 vdd sg13_lv_pmos w=0.16u l=0.2u ng=1
XP_ITUNE2 itune itune_gate2 mid_2 vdd sg13_lv_pmos w=0.32u l=0.2u ng=1 $ 0.08 um a unit
XP_DUMP2 dump dump_gate2 mid_2 vdd sg13_lv_pmos w=0.32u l=0.2u ng=1
XP_ITUNE3 itune itune_gate3 mid_3 vdd sg13_lv_pmos w=0.64u l=0.2u ng=1
XP_DUMP3 dump dump_gate3 mid_3 vdd sg13_lv_pmos w=0.64u l=0.2u ng=1
XP_ITUNE4 itune itune_gate4 mid_4 vdd sg13_lv_pmos w=1.28u l=0.2u ng=1
XP_DUMP4 dump dump_gate4 mid_4 vdd sg13_lv_pmos w=1.28u l=0.2u ng=1
XP_ITUNE5 itune itune_gate5 mid_5 vdd sg13_lv_pmos w=2.56u l=0.2u ng=1
XP_DUMP5 dump dump_gate5 mid_5 vdd sg13_lv_pmos w=2.56u l=0.2u ng=1
XP_ITUNE6 itune itune_gate6 mid_6 vdd sg13_lv_pmos w=5.12u l=0.2u ng=1
XP_DUMP6 dump dump_gate6 mid_6 vdd sg13_lv_pmos w=5.12u l=0.2u ng=1
XP_ITUNE7 itune itune_gate7 mid_7 vdd sg13_lv_pmos w=10.24u l=0.2u ng=2
XP_DUMP7 dump dump_gate7 mid_7 vdd sg13_lv_pmos w=10.24u l=0.2u ng=2

* Sink the unused bits
XN_DUMP dump dump vss vss sg13_lv_nmos w=5u l=2.5u ng=8 $ a copy of the ring master, holds the dump near itune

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
