Tuning DAC linearity and settling

* Supply, with the DAC's own current read apart
Vsup vdd 0 {vdd}
Vidd vdd vdd_dac 0

* Reference current into the IP
Iref 0 iref dc 10u
Rshunt iref 0 10meg

* Code sources through standard-cell drivers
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

* Ring master as the load, current read at its drain
Vsense itune master 0
Xmaster master master 0 0 sg13_lv_nmos w=8u l=1u

.control
option noopiter reltol=1e-5 method=gear
set curplot = const
let itab = vector(256)
let vtab = vector(256)
let weight = vector(8)
let weight = 2 ^ weight
let vhigh = 0
let ipower = 0
let current = 0

* Find the supply level for the code sources
op
let const.vhigh = v(vdd)
destroy
setplot const

* Sweep every code
echo progress: operating points at 256 codes
let code = 0
while code lt 256
  let bit = 0
  while bit lt 8
    let level = vhigh * (floor(code / weight[bit]) % 2)
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let const.itab[code] = i(vsense)
  let const.vtab[code] = v(itune)
  if code = 128
    let const.ipower = i(vidd)
  end
  destroy
  setplot const
  let code = code + 1
end

* Linearity against the end-point line
let lsb = (itab[255] - itab[0]) / 255
let steps = itab[1,255] - itab[0,254]
let step_min_lsb = vecmin(steps) / lsb
let line = itab[0] + lsb * vector(256)
let inl_max_lsb = vecmax(abs(itab - line)) / lsb
let itune_code0_ua = itab[0] * 1e6
let itune_code255_ua = itab[255] * 1e6
let vtune_code255_v = vtab[255]
let idd_dac_ua = ipower * 1e6
print step_min_lsb
print inl_max_lsb
print itune_code0_ua
print itune_code255_ua
print vtune_code255_v
print idd_dac_ua

* Supply drop at code 255 that costs one LSB
echo progress: supply margin at code 255
let bit = 0
while bit lt 8
  alter vb$&bit dc = $&vhigh
  let bit = bit + 1
end
let drop = 0
let margin = 0
while drop lt 0.4
  let level = vhigh - drop
  alter vsup dc = $&level
  op
  let const.current = i(vsense)
  destroy
  setplot const
  if abs(current - const.itab[255]) gt const.lsb
    break
  end
  let margin = drop
  let drop = drop + 0.005
end
alter vsup dc = $&vhigh
let headroom_mv = margin * 1000
print headroom_mv

* Settle after each code step, within a quarter LSB of the swept value
let start = vector(2)
let start[0] = 127
let start[1] = 64
let final = vector(2)
let final[0] = 128
let final[1] = 192
let case = 0
while case lt 2
  let from = start[case]
  let to = final[case]
  echo progress: code step $&from to $&to
  let bit = 0
  while bit lt 8
    let before = vhigh * (floor(start[case] / weight[bit]) % 2)
    let after = vhigh * (floor(final[case] / weight[bit]) % 2)
    alter vb$&bit pulse = [ $&before $&after 20n 0.5n 0.5n 1u 2u ]
    let bit = bit + 1
  end
  tran 0.02n 220n 0 0.05n
  let target = const.itab[final[case]]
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
  let case = case + 1
end
.endc

.end
