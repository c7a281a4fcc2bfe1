Ring core start-up, extracted core alone

* Supply and the code-0 tuning current
vdd vdd 0 {vdd}
iitune vdd itune 8.42u

* Injection gate, low until a case sets its hold
vinj inj 0 pulse(0 0 20n 0.5n 0.5n 1 2)

* Restored taps, each loaded about as much as one flip-flop clock pin
ctap2 tap2 0 2f
ctap2b tap2_b 0 2f
ctap4 tap4 0 2f
ctap4b tap4_b 0 2f

xdut itune inj vbp p1 n1 p2 n2 p3 n3 p4 n4 tap2 tap2_b tap4 tap4_b vdd 0 ring_core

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
save v(vdd) v(p1) v(n1) v(p3) v(n3) v(tap2) v(tap2_b) v(tap4) v(tap4_b) v(inj)

* Find the operating point with inj low
echo progress: operating point with inj low
op
let const.supply = v(vdd)
let const.op_diff1_mv = (v(p1) - v(n1)) * 1000
let const.op_diff3_mv = (v(p3) - v(n3)) * 1000
let const.op_common1_v = (v(p1) + v(n1)) / 2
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
    alter vinj pulse = [ 0 0 20n 0.5n 0.5n 1 2 ]
  else
    let level = const.supply
    alter vinj pulse = [ $&level 0 20n 0.5n 0.5n 1 2 ]
  end
  let window = short
  let done = 0
  while done = 0
    if case = 0
      echo progress: start from the operating point with inj low throughout
      let begin = 0
    else
      echo progress: start from inj held high, released at 20 ns
      let begin = 20e-9
    end
    let finish = begin + window
    tran 20p $&finish 0 50p

    * Take the release at the inj pin's midpoint
    if case = 1
      let released = (v(inj) lt 0.5 * const.supply) * (time gt 10e-9)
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
        let diff = v(tap2) - v(tap2_b)
      else
        let diff = v(tap4) - v(tap4_b)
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
