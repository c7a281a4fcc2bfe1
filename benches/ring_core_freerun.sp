Ring core free-running frequency, extracted core alone

* Supply and a tuning current, the code-0 current unless the run sets itune_ua
.param itune_ua = 8.42
vdd vdd 0 {vdd}
iitune vdd itune {itune_ua * 1u}

* Injection held for 20 ns to start the ring in one state
vinj inj 0 pulse({vdd} 0 20n 0.5n 0.5n 1 2)

* Restored taps, each loaded about as much as one flip-flop clock pin
ctap2 tap2 0 2f
ctap2b tap2_b 0 2f
ctap4 tap4 0 2f
ctap4b tap4_b 0 2f

xdut itune inj vbp p1 n1 p2 n2 p3 n3 p4 n4 tap2 tap2_b tap4 tap4_b vdd 0 ring_core

.control
option method=gear reltol=1e-4
set curplot = const
let freerun_code0_mhz = 0
let freerun_code255_mhz = 0
save v(vdd) v(tap4)

* Time 20 periods of tap4 at the code-0 and code-255 currents
let case = 0
while case lt 2
  if case = 0
    alterparam itune_ua = 8.42
  else
    alterparam itune_ua = 17.37
  end
  reset
  echo progress: free-running case $&case
  tran 10p 600n 0 20p
  let half = 0.5 * v(vdd)[0]
  meas tran first when v(tap4)=$&half rise=5
  meas tran last when v(tap4)=$&half rise=25
  let frequency = 20 / (last - first) / 1e6
  if case = 0
    let const.freerun_code0_mhz = frequency
  else
    let const.freerun_code255_mhz = frequency
  end
  destroy
  setplot const
  let case = case + 1
end
print freerun_code0_mhz freerun_code255_mhz
.endc

.end
