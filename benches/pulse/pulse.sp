Birch-Lock injection pulse and its bias disturbance

* Supply the pulse generator from its own source, for its power
vdd vdd 0 {vdd}
vpulse vdd_pulse 0 {vdd}

* Force the tuning current, set near 200 MHz by the control section
iitune 0 itune 12u

* Drive the reference through 50 ohm and the reference buffer
vref ref_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 19.5n 40n)
rref ref_src ref_in 50
xref ref_in ref_b ref_clk vdd 0 ref_buffer

* Drive the controls through standard-cell drivers, hold released at 5 ns
vinj inj_src 0 0
xdrvinj inj_en inj_src vdd 0 sg13g2_buf_1
vhold hold_src 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)
xdrvhold hold hold_src vdd 0 sg13g2_buf_1

* Place the ring, the pulse generator and a load for the comparator's input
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
xpulse ref_clk ref_b inj_en hold vbp inj replica vdd_pulse 0 pulse_gen
xrepload rep_load replica vdd 0 sg13g2_inv_1

.control
option method=gear reltol=1e-3
set curplot = const
let supply = 0
let ring_ratio = 0
let replica_ratio = 0
let ring_mhz = 0
let delay_ns = 0
let width_ns = 0
let replica_ns = 0
let itune_free_mv = 0
let vbp_free_mv = 0
let itune_locked_mv = 0
let vbp_locked_mv = 0
let replica_rail_v = 0
let ring_rail_1_v = 0
let ring_rail_n_v = 0
let locked_error_ps = 0
let power_uw = 0
let reference = 0
let itune_ua = 12
save v(vdd) v(p1) v(n1) v(ref_clk) v(replica) v(inj) v(itune) v(vbp) i(vpulse)
save v(xpulse.rrail) v(xring.rail_1) v(xring.rail_n)

op
let const.supply = v(vdd)
destroy
setplot const

* Time the replica and the free ring at both supply ends
echo progress: replica delay and ring period at 0.9 V and 1.32 V, injection off
let index = 0
let ends = vector(2)
let ends[0] = 0.9
let ends[1] = 1.32
let replica_end = vector(2)
let ring_end = vector(2)
while index lt 2
  let level = ends[index]
  alter vdd dc = $&level
  alter vpulse dc = $&level
  alter vref pulse = [ 0 $&level 10n 0.5n 0.5n 19.5n 40n ]
  alter vhold pwl = [ 0 $&level 5n $&level 5.5n 0 ]
  tran 20p 64n 0 20p
  let half = level / 2
  meas tran ref_rise when v(ref_clk)=$&half rise=2
  meas tran rep_rise when v(replica)=$&half rise=2
  meas tran ring_a when v(p1)=v(n1) rise=1 td=30n
  meas tran ring_b when v(p1)=v(n1) rise=5 td=30n
  let const.replica_end[index] = rep_rise - ref_rise
  let const.ring_end[index] = (ring_b - ring_a) / 4
  destroy
  setplot const
  let index = index + 1
end
let replica_ratio = replica_end[1] / replica_end[0]
let ring_ratio = ring_end[1] / ring_end[0]

* Bring the free ring near 200 MHz at the corner's supply
* One step scales the current by the frequency error, because the shared-rail
* ring's frequency is close to linear in its current.
echo progress: free ring at 12 uA, injection off
let level = supply
alter vdd dc = $&level
alter vpulse dc = $&level
alter vref pulse = [ 0 $&level 10n 0.5n 0.5n 19.5n 40n ]
alter vhold pwl = [ 0 $&level 5n $&level 5.5n 0 ]
tran 20p 60n 0 20p
meas tran ring_a when v(p1)=v(n1) rise=1 td=30n
meas tran ring_b when v(p1)=v(n1) rise=5 td=30n
let const.itune_ua = 12 * 200e6 * (ring_b - ring_a) / 4
destroy
setplot const
let current = itune_ua * 1e-6
alter iitune dc = $&current

* Run the free ring at that current with the reference running, injection off
echo progress: free ring near 200 MHz, injection off
tran 20p 100n 0 20p
let half = level / 2
meas tran ring_a when v(p1)=v(n1) rise=1 td=60n
meas tran ring_b when v(p1)=v(n1) rise=7 td=60n
meas tran ref_rise when v(ref_clk)=$&half rise=2
meas tran rep_rise when v(replica)=$&half rise=2
let period = (ring_b - ring_a) / 6
let const.ring_mhz = 1e-6 / period
let const.replica_ns = (rep_rise - ref_rise) * 1e9

* Average each bias line over one ring period, sliding across a reference period
* The largest change between those averages is the reference-synchronous step.
let start = 50e-9
let stop = 90e-9
let lowest_i = 10
let highest_i = -10
let lowest_b = 10
let highest_b = -10
let from = start
while from + period le stop
  let to = from + period
  meas tran window_i avg v(itune) from=$&from to=$&to
  meas tran window_b avg v(vbp) from=$&from to=$&to
  if window_i lt lowest_i
    let lowest_i = window_i
  end
  if window_i gt highest_i
    let highest_i = window_i
  end
  if window_b lt lowest_b
    let lowest_b = window_b
  end
  if window_b gt highest_b
    let highest_b = window_b
  end
  let from = from + period / 4
end
let const.itune_free_mv = (highest_i - lowest_i) * 1000
let const.vbp_free_mv = (highest_b - lowest_b) * 1000
let const.reference = 8 * period
destroy
setplot const

* Lock the ring to a reference at an eighth of its own frequency, injection on
echo progress: injected ring at an eighth of its free frequency
let level = supply
let cycle = reference
let high = cycle / 2 - 0.5e-9
alter vref pulse = [ 0 $&level 10n 0.5n 0.5n $&high $&cycle ]
alter vinj dc = $&level
let stop = 10e-9 + 7 * cycle
tran 20p $&stop 0 20p
let half = level / 2
let last = 10e-9 + 6 * cycle
let before = last - 20e-9

* Time the pulse on the last reference edge
meas tran ref_rise when v(ref_clk)=$&half rise=7
meas tran inj_rise when v(inj)=$&half rise=1 td=$&before
meas tran inj_fall when v(inj)=$&half fall=1 td=$&before
let const.delay_ns = (inj_rise - ref_rise) * 1e9
let const.width_ns = (inj_fall - inj_rise) * 1e9

* Check lock by eight ring periods in one reference period, to a few ps
meas tran lock_a when v(p1)=v(n1) rise=1 td=$&before
let after = before + cycle
meas tran lock_b when v(p1)=v(n1) rise=1 td=$&after
let const.locked_error_ps = (lock_b - lock_a - cycle) * 1e12

* Average the rails and the pulse generator's current over the last reference period
let from = last - cycle
meas tran rail_rep avg v(xpulse.rrail) from=$&from to=$&last
meas tran rail_one avg v(xring.rail_1) from=$&from to=$&last
meas tran rail_rest avg v(xring.rail_n) from=$&from to=$&last
meas tran supply_current avg i(vpulse) from=$&from to=$&last
let const.replica_rail_v = rail_rep
let const.ring_rail_1_v = rail_one
let const.ring_rail_n_v = rail_rest
let const.power_uw = -supply_current * level * 1e6

* Average each bias line over one ring period across the last reference period
let lowest_i = 10
let highest_i = -10
let lowest_b = 10
let highest_b = -10
let window = cycle / 8
let from = last - cycle
while from + window le last
  let to = from + window
  meas tran window_i avg v(itune) from=$&from to=$&to
  meas tran window_b avg v(vbp) from=$&from to=$&to
  if window_i lt lowest_i
    let lowest_i = window_i
  end
  if window_i gt highest_i
    let highest_i = window_i
  end
  if window_b lt lowest_b
    let lowest_b = window_b
  end
  if window_b gt highest_b
    let highest_b = window_b
  end
  let from = from + window / 4
end
let const.itune_locked_mv = (highest_i - lowest_i) * 1000
let const.vbp_locked_mv = (highest_b - lowest_b) * 1000
destroy
setplot const

print itune_ua ring_mhz ring_ratio replica_ratio replica_ns
print reference delay_ns width_ns locked_error_ps
print itune_free_mv vbp_free_mv itune_locked_mv vbp_locked_mv
print replica_rail_v ring_rail_1_v ring_rail_n_v
print power_uw
.endc

.end
