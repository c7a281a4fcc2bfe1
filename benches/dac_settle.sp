Tuning DAC settling after a code step

* Supply the DAC through its own ammeter
Vsup vdd 0 {vdd}
Vidd vdd vdd_dac 0

* Push 10 uA into iref
Iref 0 iref dc 10u
Rshunt iref 0 10meg

* Drive the code through standard cells
Vb0 b0 0 dc 0 pulse(0 0 0 0.5n 0.5n 1u 2u)
Vb1 b1 0 dc 0 pulse(0 0 0 0.5n 0.5n 1u 2u)
Vb2 b2 0 dc 0 pulse(0 0 0 0.5n 0.5n 1u 2u)
Vb3 b3 0 dc 0 pulse(0 0 0 0.5n 0.5n 1u 2u)
Vb4 b4 0 dc 0 pulse(0 0 0 0.5n 0.5n 1u 2u)
Vb5 b5 0 dc 0 pulse(0 0 0 0.5n 0.5n 1u 2u)
Vb6 b6 0 dc 0 pulse(0 0 0 0.5n 0.5n 1u 2u)
Vb7 b7 0 dc 0 pulse(0 0 0 0.5n 0.5n 1u 2u)
Xdrv0 code0 b0 vdd 0 sg13g2_buf_1
Xdrv1 code1 b1 vdd 0 sg13g2_buf_1
Xdrv2 code2 b2 vdd 0 sg13g2_buf_1
Xdrv3 code3 b3 vdd 0 sg13g2_buf_1
Xdrv4 code4 b4 vdd 0 sg13g2_buf_1
Xdrv5 code5 b5 vdd 0 sg13g2_buf_1
Xdrv6 code6 b6 vdd 0 sg13g2_buf_1
Xdrv7 code7 b7 vdd 0 sg13g2_buf_1

Xdut iref code0 code1 code2 code3 code4 code5 code6 code7 itune vdd_dac 0 tune_dac

* Load itune with the whole ring core, held as during a search step
Vsense itune itune_ring 0
Xring itune_ring vdd vbp p1 n1 p2 n2 p3 n3 p4 n4 tap2 tap2_b tap4 tap4_b vdd 0 ring_core

.control
* Start every operating point with gmin stepping, because Newton from zero fails once a
* driver output is high. Tighten reltol and use Gear, since at the default 1e-3 the
* current read in the transient is off by about 1 LSB.
option noopiter reltol=1e-5 method=gear

* Keep results in the constant plot
set curplot = const
let weight = 2 ^ vector(8)
let vhigh = 0
let ends = vector(2)
let ends[1] = 255
let itab = vector(4)
let start = vector(2)
let final = vector(2)
let start[0] = 127
let final[0] = 128
let start[1] = 64
let final[1] = 192

* Find the logic level
op
let const.vhigh = v(vdd)
destroy
setplot const

* Take the final currents and the LSB from operating points
* The final value comes from an operating point, so that a slow recovery of the gate
* line cannot pass for settled within the window.
echo progress: operating points at codes 0, 255, 128 and 192
let codes = vector(4)
let codes[1] = 255
let codes[2] = 128
let codes[3] = 192
let index = 0
while index lt 4
  let code = codes[index]
  let bit = 0
  while bit lt 8
    let level = vhigh * (floor(code / weight[bit]) % 2)
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let const.itab[index] = i(vsense)
  destroy
  setplot const
  let index = index + 1
end
let lsb = (itab[1] - itab[0]) / 255

* Time the settling after each code step
let case = 0
while case lt 2
  let from = start[case]
  let to = final[case]
  echo progress: code step $&from to $&to
  let bit = 0
  while bit lt 8
    let before = vhigh * (floor(from / weight[bit]) % 2)
    let after = vhigh * (floor(to / weight[bit]) % 2)
    alter vb$&bit pulse = [ $&before $&after 20n 0.5n 0.5n 1u 2u ]
    let bit = bit + 1
  end
  tran 0.02n 220n 0 0.05n
  let target = const.itab[case + 2]
  let outside = abs(i(vsense) - target) gt 0.25 * const.lsb
  let settle = (vecmax(outside * time) - 20e-9) * 1e9
  if case = 0
    let settle_127_128_ns = settle
    print settle_127_128_ns
  else
    let settle_64_192_ns = settle
    print settle_64_192_ns
  end
  destroy
  setplot const
  let case = case + 1
end
.endc

.end
