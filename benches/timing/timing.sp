Birch-Lock comparator taps against the zero-error instant

* Supplies, the blocks apart from their drivers
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* Tuning current near 200 MHz at each corner's temperature
bitune vdd itune i = temper < 0 ? 14.6u : (temper > 50 ? 10.4u : 12.6u)

* Ring held through a first reference edge and released at 1 ns, as the search releases it
vhold hold_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xdhold hold hold_src vdrive 0 sg13g2_buf_1
xdinj inj_en vdrive vdrive 0 sg13g2_buf_1
xdsel0 tap_sel0 0 vdrive 0 sg13g2_buf_1
xdsel1 tap_sel1 0 vdrive 0 sg13g2_buf_1

* Period of the free ring, counts 2 and 3, in volts per ns
.func high(x) {0.5 * (1 + tanh(40 * (x - {vdd} / 2)))}
.func after(x) {0.5 * (1 + tanh(50 * x))}
.func running() {1 - high(v(hold))}
.func low(x) {0.5 * (1 - tanh(40 * (x - 0.5 * {vdd})))}
.func top(x) {0.5 * (1 + tanh(40 * (x - 0.6 * {vdd})))}
bperiod 0 two_periods i = 1m * running() * high(v(xdiv.q1)) * (1 - high(v(xdiv.q2))) * (1 - v(fallen))
cperiod two_periods 0 1p

* Pulse delay of an idle copy of the pulse generator on the first reference edge
bdelay 0 pulse_delay i = 1m * high(v(ref_src)) * (1 - v(probe_seen))
cdelay pulse_delay 0 1p
bseen 0 probe_seen i = 10m * high(v(probe_inj)) * max(0, 1 - v(probe_seen))
cseen probe_seen 0 1p

* Fifth p1 fall, found as a fall, a rise and a fall after the count of four
* The first fall can come just before the fourth counted edge, so it is only used
* to arm the rise. A higher level for rises keeps one edge from setting two
* steps.
barm 0 armed i = 10m * running() * high(v(xdiv.q2)) * low(v(p1)) * max(0, 1 - v(armed))
carm armed 0 1p
brise 0 risen i = 10m * v(armed) * top(v(p1)) * max(0, 1 - v(risen))
crise risen 0 1p
bfall 0 fallen i = 10m * v(risen) * low(v(p1)) * max(0, 1 - v(fallen))
cfall fallen 0 1p
bclock 0 elapsed i = 1m * v(fallen)
cclock elapsed 0 1p

* Reference edges
* The first comes while the ring is held, as in the search. The second puts its pulse
* the advance ahead of the eighth p1 fall of the free ring, so that it pulls the edge
* after the counted one early by a little. The times come from the measured period
* and pulse delay, with no calibration run.
.param advance = 0.3
bref ref_src 0 v = {vdd} * (after(time * 1e9 - 0.5) - after(time * 1e9 - 6)
+ + v(fallen) * after(v(elapsed) - 1.5 * v(two_periods) + {advance} + v(pulse_delay)))
rref ref_src ref_in 50
xref ref_in ref_b ref_buf vdd 0 ref_buffer

* Idle pulse generator copy on its own reference buffer, with the switch and comparator loads
rprobe ref_src probe_in 50
xprobe_ref probe_in probe_b probe_buf vdd 0 ref_buffer
xprobe probe_buf probe_b inj_en 0 vbp probe_inj probe_replica vdd 0 pulse_gen
xprobe_sw 0 probe_inj 0 0 sg13_lv_nmos w=2u l=0.13u
xprobe_lp probe_rep_b probe_replica vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xprobe_ln probe_rep_b probe_replica 0 0 sg13_lv_nmos w=0.6u l=0.13u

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
+ xcmp.tap0 xcmp.tap_centre xcmp.tap_late xcmp.clk_cmp two_periods pulse_delay p1
tran 10p 56n 0 50p
let flag_diff = v(xcmp.flag_late) - v(xcmp.flag_b_late)
wrdata timing.txt v(ref_buf) v(inj) v(tap4) flag_diff v(replica) v(xcmp.tap0) v(xcmp.tap_centre) v(xcmp.tap_late) v(xcmp.clk_cmp) v(early) v(two_periods) v(p1)
.endc
.end
