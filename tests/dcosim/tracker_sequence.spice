Tracker d_cosim sequence test

.include tracker_header.spice
.include benches/lib/tracker_cosim.spice

vsupply vdd 0 {vdd}

* Reference clock, 25 MHz with 0.5 ns edges
vref ref_clk 0 pulse(0 {vdd} 20n 0.5n 0.5n 19.5n 40n)

* Release reset while the clock is high
vreset rst_n 0 pwl(0 0 70n 0 70.5n {vdd})

* Comparator decisions, moved 2 ns after each rising edge
* The search reads 178. The windows then ask for a rise, two windows between the taps (lock), a drop,
* a drop while frozen and a third drop in a row, which reruns the search.
vearly early 0 pwl(0 0 302n 0 302.1n {vdd} 342n {vdd} 342.1n 0 422n 0 422.1n {vdd} 502n {vdd} 502.1n 0
+ 542n 0 542.1n {vdd} 582n {vdd} 582.1n 0 662n 0 662.1n {vdd} 702n {vdd} 702.1n 0 742n 0 742.1n {vdd}
+ 822n {vdd} 822.1n 0 902n 0 902.1n {vdd} 1022n {vdd} 1022.1n 0 1142n 0 1142.1n {vdd} 1182n {vdd} 1182.1n 0
+ 1222n 0 1222.1n {vdd} 1262n {vdd} 1262.1n 0 1342n 0 1342.1n {vdd} 1382n {vdd} 1382.1n 0 1422n 0 1422.1n {vdd}
+ 1462n {vdd} 1462.1n 0 1502n 0 1502.1n {vdd} 1542n {vdd} 1542.1n 0 1582n 0 1582.1n {vdd} 1622n {vdd} 1622.1n 0
+ 1662n 0 1662.1n {vdd} 1702n {vdd} 1702.1n 0 1742n 0 1742.1n {vdd} 1782n {vdd} 1782.1n 0 1822n 0 1822.1n {vdd}
+ 1862n {vdd} 1862.1n 0 1902n 0 1902.1n {vdd} 3222n {vdd} 3222.1n 0)

* Freeze one window
vfreeze freeze 0 pwl(0 0 2262n 0 2262.1n {vdd} 2582n {vdd} 2582.1n 0)

xtracker ref_clk early rst_n freeze code0 code1 code2 code3 code4 code5 code6 code7
+ inj_en hold tap_sel0 tap_sel1 lock vdd 0 freq_tracker_dig

.control
set num_threads=1
tran 0.05n 3.45u 0 0.1n
wrdata tracker_sequence.txt v(ref_clk) v(rst_n) v(early) v(freeze)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(inj_en) v(hold) v(tap_sel1) v(tap_sel0) v(lock)
.endc

.end
