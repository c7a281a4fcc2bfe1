Birch-Lock ring start-up

.include cells/birch_lock.spice

* Supplies, the IP apart from its drivers and loads
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vload vload 0 {vdd}

* Reference through 50 ohm, running with the injection gated off
vref ref_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 19.5n 40n)
rref ref_src ref_in 50

* Bias current with its source's shunt
iiref 0 iref 10u
rshunt iref 0 10meg

* Control pins through standard-cell drivers, at code 128 with inj_en low and the centre tap
vlow low 0 0
vhigh high 0 {vdd}
vhold hold_src 0 pulse(0 0 10n 0.5n 0.5n 1 2)
xdrv0 code0 low vdrive 0 sg13g2_buf_1
xdrv1 code1 low vdrive 0 sg13g2_buf_1
xdrv2 code2 low vdrive 0 sg13g2_buf_1
xdrv3 code3 low vdrive 0 sg13g2_buf_1
xdrv4 code4 low vdrive 0 sg13g2_buf_1
xdrv5 code5 low vdrive 0 sg13g2_buf_1
xdrv6 code6 low vdrive 0 sg13g2_buf_1
xdrv7 code7 high vdrive 0 sg13g2_buf_1
xdrvinj inj_en low vdrive 0 sg13g2_buf_1
xdrvhold hold hold_src vdrive 0 sg13g2_buf_1
xdrvtap0 tap_sel0 high vdrive 0 sg13g2_buf_1
xdrvtap1 tap_sel1 low vdrive 0 sg13g2_buf_1

* Serialiser loads, eight clock pins and 20 fF on each output
xclkload1 clk_y1 clk_out vload 0 sg13g2_inv_1
xclkload2 clk_y2 clk_out vload 0 sg13g2_inv_1
xclkload3 clk_y3 clk_out vload 0 sg13g2_inv_1
xclkload4 clk_y4 clk_out vload 0 sg13g2_inv_1
xclkload5 clk_y5 clk_out vload 0 sg13g2_inv_1
xclkload6 clk_y6 clk_out vload 0 sg13g2_inv_1
xclkload7 clk_y7 clk_out vload 0 sg13g2_inv_1
xclkload8 clk_y8 clk_out vload 0 sg13g2_inv_1
cclkwire clk_out 0 20f
xwordload1 word_y1 word_clk vload 0 sg13g2_inv_1
xwordload2 word_y2 word_clk vload 0 sg13g2_inv_1
xwordload3 word_y3 word_clk vload 0 sg13g2_inv_1
xwordload4 word_y4 word_clk vload 0 sg13g2_inv_1
xwordload5 word_y5 word_clk vload 0 sg13g2_inv_1
xwordload6 word_y6 word_clk vload 0 sg13g2_inv_1
xwordload7 word_y7 word_clk vload 0 sg13g2_inv_1
xwordload8 word_y8 word_clk vload 0 sg13g2_inv_1
cwordwire word_clk 0 20f

xdut ref_in iref code0 code1 code2 code3 code4 code5 code6 code7 inj_en hold tap_sel0 tap_sel1
+ ref_clk early clk_out word_clk vdd 0 birch_lock

.control
* Start the operating point with gmin stepping and keep a failure an error
* A plain Newton start can strand the stepping that follows on strongly latched
* stages. The default fallback would replace a failed point silently by a
* transient settle, and the first case would then start wherever that stopped.
optran 0 1 1 0 0 0
option method=gear reltol=1e-3
set curplot = const
let supply = 0
let short = 60e-9
let long = 220e-9
let op_diff1_mv = 0
let op_diff3_mv = 0
let op_common1_v = 0
let startup_op_ns = 0
let startup_hold_ns = 0
let peak_op_pct = 0
let peak_hold_pct = 0
save v(vdd) v(xdut.p1) v(xdut.n1) v(xdut.p3) v(xdut.n3) v(xdut.tap2) v(xdut.tap2_b) v(xdut.tap4) v(xdut.tap4_b) v(hold)

* Find the operating point with hold low
echo progress: operating point with hold low
op
let const.supply = v(vdd)
let const.op_diff1_mv = (v(xdut.p1) - v(xdut.n1)) * 1000
let const.op_diff3_mv = (v(xdut.p3) - v(xdut.n3)) * 1000
let const.op_common1_v = (v(xdut.p1) + v(xdut.n1)) / 2
destroy
setplot const
print op_diff1_mv op_diff3_mv op_common1_v

* Run both starts, each first in a short window
* A start that is not clear within the short window is run again over the
* long one, which is past the limit, so a ring that never starts prints the
* long window and fails plainly.
let case = 0
while case lt 2
  if case = 0
    alter vhold pulse = [ 0 0 10n 0.5n 0.5n 1 2 ]
  else
    let level = const.supply
    alter vhold pulse = [ $&level 0 10n 0.5n 0.5n 1 2 ]
  end
  let window = short
  let done = 0
  while done = 0
    if case = 0
      echo progress: start from the operating point with hold low throughout
      let begin = 0
    else
      echo progress: start from hold, released at 10 ns
      let begin = 10e-9
    end
    let finish = begin + window
    tran 20p $&finish 0 50p

    * Take the release at the hold pin's midpoint
    if case = 1
      let released = (v(hold) lt 0.5 * const.supply) * (time gt 5e-9)
      let begin = vecmin(released * time + (1 - released))
    end

    * Time full swing at the restored taps
    * The ring's own nodes never reach the rails, so the swing is taken at the
    * restorer outputs that the divider and the output buffer see. The threshold
    * is 90% of the supply, or 90% of the tap pair's own peak over the last 20 ns
    * when that is lower, so a ring that settles short of the rails is still
    * timed. A pair whose difference keeps one sign over those 20 ns has stopped,
    * or crawls below 25 MHz far under the tuning range, and counts as never
    * reaching full swing.
    let latest = 0
    let settled = 1
    let lowest_peak = 10
    let count = length(time)
    let tail = time ge (finish - 20e-9)
    let stage = 2
    while stage le 4
      if stage = 2
        let diff = v(xdut.tap2) - v(xdut.tap2_b)
      else
        let diff = v(xdut.tap4) - v(xdut.tap4_b)
      end
      let magnitude = abs(diff)
      let peak = vecmax(magnitude * tail)
      let threshold = 0.9 * peak
      if threshold gt 0.9 * const.supply
        let threshold = 0.9 * const.supply
      end
      let above = magnitude ge threshold
      let rising = above[1,count - 1] * (1 - above[0,count - 2]) * (time[1,count - 1] gt begin)
      let reached = vecmin(rising * time[1,count - 1] + (1 - rising))
      if vecmax(diff * tail) lt 0.25 * const.supply or vecmin(diff * tail) gt -0.25 * const.supply
        let reached = 1
      end
      if reached gt latest
        let latest = reached
      end
      if peak lt 0.95 * const.supply
        let settled = 0
      end
      if peak lt lowest_peak
        let lowest_peak = peak
      end
      let stage = stage + 2
    end

    * Accept the short window only with the rails reached before its tail
    let clear = (latest lt finish - 20e-9) * settled
    if clear or window = long
      let done = 1
      if latest gt finish
        let figure = long * 1e9
      else
        let figure = (latest - begin) * 1e9
      end
      let peak_pct = 100 * lowest_peak / const.supply
      if case = 0
        let const.startup_op_ns = figure
        let const.peak_op_pct = peak_pct
      else
        let const.startup_hold_ns = figure
        let const.peak_hold_pct = peak_pct
      end
    else
      echo progress: no clear start in the short window so the long one follows
    end
    destroy
    setplot const
    let window = long
  end
  let case = case + 1
end

* Report the later of the two starts
let startup_ns = startup_op_ns
if startup_hold_ns gt startup_op_ns
  let startup_ns = startup_hold_ns
end
print peak_op_pct peak_hold_pct
print startup_op_ns startup_hold_ns startup_ns
.endc

.end
