Birch-Lock ring core with a bench bias

.include cells/ring_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ibias=8.42u

* Supply and bias
vsup vdd 0 {vdd}
iitune 0 itune {ibias}

* Injection, a hold level and a pulse train, both set by the runs below
vhold hold_src 0 pwl(0 0 1 0)
vpulse pulse_src 0 pulse(0 0 1 50p 50p 0.6n 40n)
binj inj 0 v = max(v(hold_src), v(pulse_src))

xring itune inj vbp p1 n1 p2 n2 p3 n3 p4 n4 tap2 tap2_b tap4 tap4_b vdd 0 ring_core

* Divider input stage on tap4 and its dummy on tap4_b
xcntp cnt_b tap4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xcntn cnt_b tap4 0 0 sg13_lv_nmos w=0.6u l=0.13u
xdmyp dummy_b tap4_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xdmyn dummy_b tap4_b 0 0 sg13_lv_nmos w=0.6u l=0.13u
xcntinv cnt_clk cnt_b vdd 0 sg13g2_inv_1

* Output buffer input stage and its latch on tap2 and tap2_b
xoutpp sp_b tap2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xoutpn sp_b tap2 0 0 sg13_lv_nmos w=0.6u l=0.13u
xoutnp sn_b tap2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xoutnn sn_b tap2_b 0 0 sg13_lv_nmos w=0.6u l=0.13u
xset set_q sp_b set_qb vdd 0 sg13g2_nand2_1
xreset set_qb sn_b set_q vdd 0 sg13g2_nand2_1

* Wire on each tap
ctap2 tap2 0 2f
ctap2b tap2_b 0 2f
ctap4 tap4 0 2f
ctap4b tap4_b 0 2f

.control
option method=gear reltol=1e-4
set curplot = const
let supply = 0
let ibias = 0
let freq_mhz = 0
let rail_n_v = 0
let rail_1_v = 0
let tap_low_v = 0
let tap_high_v = 0
let node_low_v = 0
let node_high_v = 0
let drift_fast_ps = 0
let drift_slow_ps = 0
save v(vdd) v(itune) v(inj) v(tap4) v(tap4_b) v(tap2) v(p1) v(n1) v(xring.rail_n) v(xring.rail_1)

* Free run, released from hold at 5 ns
echo progress: free run
alter vhold pwl = [ 0 1.5 5n 1.5 5.05n 0 1 0 ]
tran 20p 300n 0 20p
let const.supply = v(vdd)[0]
let const.ibias = @iitune[dc]
let half = 0.5 * const.supply
meas tran edge_a when v(tap4)=$&half rise=5 td=40n
meas tran edge_b when v(tap4)=$&half rise=25 td=40n
let const.freq_mhz = 20 / (edge_b - edge_a) / 1e6
meas tran rail_n_avg avg v(xring.rail_n) from=$&edge_a to=$&edge_b
meas tran rail_1_avg avg v(xring.rail_1) from=$&edge_a to=$&edge_b
meas tran tap_lo min v(tap4) from=$&edge_a to=$&edge_b
meas tran tap_hi max v(tap4) from=$&edge_a to=$&edge_b
meas tran node_lo min v(p1) from=$&edge_a to=$&edge_b
meas tran node_hi max v(p1) from=$&edge_a to=$&edge_b
let const.rail_n_v = rail_n_avg
let const.rail_1_v = rail_1_avg
let const.tap_low_v = tap_lo
let const.tap_high_v = tap_hi
let const.node_low_v = node_lo
let const.node_high_v = node_hi
destroy
setplot const
print supply ibias freq_mhz rail_n_v rail_1_v node_low_v node_high_v tap_low_v tap_high_v
if freq_mhz le 0
  echo error: the ring did not run free
  quit 1
end

* Inject once every eight periods at 1.5 % either side
* Each run holds the ring for 20 ns at its end, so the rails are read in hold too.
let inject = 1
let cycles = 22
let case = 2 * (1 - inject)
let locked_fast = 0
let locked_slow = 0
while case lt 2
  if case = 0
    echo progress: reference 1.5 % above an eighth of the ring
    let detune = 1.015
  else
    echo progress: reference 1.5 % below an eighth of the ring
    let detune = 0.985
  end
  let tref = 8 / (const.freq_mhz * 1e6 * detune)
  let first = 5e-9 + tref
  let hold_at = first + cycles * tref
  let hold_end = hold_at + 20e-9
  let level = const.supply
  let pwidth = 0.7e-9
  let hold_rise = hold_at + 50e-12
  alter vhold pwl = [ 0 $&level 5n $&level 5.05n 0 $&hold_at 0 $&hold_rise $&level 1 $&level ]
  alter vpulse pulse = [ 0 $&level $&first 50p 50p $&pwidth $&tref ]
  tran 20p $&hold_end 0 20p
  let half = 0.5 * const.supply

  * Delay from each late pulse to the next tap4 rise
  let k = cycles - 10
  let delays = vector(10)
  let index = 0
  while index lt 10
    let start = first + (k + index) * tref
    meas tran delay when v(tap4)=$&half rise=1 td=$&start
    let delays[index] = delay - start
    let index = index + 1
  end
  let spread_ps = (vecmax(delays) - vecmin(delays)) * 1e12
  let drift_ps = (delays[9] - delays[0]) / 9 * 1e12
  let delay_first_ps = delays[0] * 1e12
  let delay_last_ps = delays[9] * 1e12
  print delay_first_ps delay_last_ps spread_ps drift_ps

  * Rails during one pulse and during the hold
  let pulse_at = first + (cycles - 2) * tref
  let pulse_end = pulse_at + pwidth + 1e-9
  let before = pulse_at - 5e-9
  meas tran run_n avg v(xring.rail_n) from=$&before to=$&pulse_at
  meas tran run_1 avg v(xring.rail_1) from=$&before to=$&pulse_at
  meas tran pulse_n min v(xring.rail_n) from=$&pulse_at to=$&pulse_end
  meas tran pulse_1 min v(xring.rail_1) from=$&pulse_at to=$&pulse_end
  let hold_mid = hold_at + 1e-9
  meas tran hold_n min v(xring.rail_n) from=$&hold_mid to=$&hold_end
  meas tran hold_1 min v(xring.rail_1) from=$&hold_mid to=$&hold_end
  let hold_last = hold_end - 0.1e-9
  meas tran hold_n_end find v(xring.rail_n) at=$&hold_last
  meas tran hold_1_end find v(xring.rail_1) at=$&hold_last
  print run_n pulse_n hold_n hold_n_end run_1 pulse_1 hold_1 hold_1_end

  let locked = (spread_ps lt 100)
  if case = 0
    let const.locked_fast = locked
    let const.drift_fast_ps = drift_ps
  else
    let const.locked_slow = locked
    let const.drift_slow_ps = drift_ps
  end
  destroy
  setplot const
  let case = case + 1
end
print supply ibias freq_mhz rail_n_v locked_fast drift_fast_ps locked_slow drift_slow_ps
if inject = 1
  if locked_fast * locked_slow = 0
    echo error: the ring did not lock on both sides
  end
end
.endc

.end
