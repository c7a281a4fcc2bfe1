Birch-Lock comparator taps against the zero-error instant

* Supplies, the blocks apart from their drivers
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* Tuning current near 200 MHz at each corner's temperature
bitune vdd itune i = temper < 0 ? 14.6u : (temper > 50 ? 10.4u : 12.6u)

* Ring released from hold at 1 ns with the injection on and the early tap selected
vhold hold_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xdhold hold hold_src vdrive 0 sg13g2_buf_1
xdinj inj_en vdrive vdrive 0 sg13g2_buf_1
xdsel0 tap_sel0 0 vdrive 0 sg13g2_buf_1
xdsel1 tap_sel1 0 vdrive 0 sg13g2_buf_1

* Reference edge placed by the ring's sixth counted edge
* The divider's count of six, delayed by an RC so that the pulse meets the eighth
* edge just after its zero-error instant, sets a latch that drives the reference. The
* injection then forces that edge at every corner without a calibration run.
bcount count6 0 v = v(xdiv.q1) * v(xdiv.q2) / {vdd}
bdelay count6 count6_late i = (v(count6) - v(count6_late)) / (temper < 0 ? {rdelay_slow} : (temper > 50 ? {rdelay_fast} : {rdelay_typical}))
.param rdelay_typical = {9.18k + 3.4k * (min(vdd, 1.2) - 0.9) + 1k * (max(vdd, 1.2) - 1.2)}
.param rdelay_slow = {6.9k + 6.57k * (vdd - 0.9)}
.param rdelay_fast = {10.15k + 1.55k * (vdd - 0.9)}
cdelay count6_late 0 1p
bset set_b 0 v = {vdd} / 2 * (1 - tanh(1000 * (v(count6_late) - {vdd} / 2)))
vclr clr_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
xrs1 ref_src set_b ref_src_b vdrive 0 sg13g2_nand2_1
xrs2 ref_src_b clr_src ref_src vdrive 0 sg13g2_nand2_1
rref ref_src ref_in 50
xref ref_in ref_b ref_buf vdd 0 ref_buffer

* Ring, pulse generator, divider and comparator
xring itune inj vbp p1 n1 p2 n2 p3 n3 p4 n4 tap2 tap2_b tap4 tap4_b vdd 0 ring_core
* estimated wire loads of the ring nodes, as in the top
cxring_p1 p1 0 1.5f
cxring_n1 n1 0 1.5f
cxring_p2 p2 0 1.5f
cxring_n2 n2 0 1.5f
cxring_p3 p3 0 1.5f
cxring_n3 n3 0 1.5f
cxring_p4 p4 0 1.5f
cxring_n4 n4 0 1.5f
xpulse ref_buf ref_b inj_en hold vbp inj replica vdd 0 pulse_gen
xdiv tap4 tap4_b hold clear count_flag flag_b word_clk vdd 0 divider
xcmp ref_b ref_buf replica count_flag flag_b tap_sel0 tap_sel1 clear early vdd 0 early_late

* Output buffer's input load on tap2 and the word clock's wire
xop out_p tap2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xon out_p tap2 0 0 sg13_lv_nmos w=0.6u l=0.13u
xobp out_n tap2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xobn out_n tap2_b 0 0 sg13_lv_nmos w=0.6u l=0.13u
cword word_clk 0 20f

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
save ref_buf inj tap4 xcmp.flag_late xcmp.flag_b_late replica early
+ xcmp.tap0 xcmp.tap_centre xcmp.tap_late xcmp.clk_cmp
tran 10p 53n 0 50p
let flag_diff = v(xcmp.flag_late) - v(xcmp.flag_b_late)
wrdata timing.txt v(ref_buf) v(inj) v(tap4) flag_diff v(replica) v(xcmp.tap0) v(xcmp.tap_centre) v(xcmp.tap_late) v(xcmp.clk_cmp) v(early)
.endc
.end
