Tuning DAC linearity

* Supply the DAC through its own ammeter
Vsup vdd 0 {vdd}
Vidd vdd vdd_dac 0

* Push 10 uA into iref
Iref 0 iref dc 10u
Rshunt iref 0 10meg

* Drive the code through standard cells
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vb3 b3 0 dc 0
Vb4 b4 0 dc 0
Vb5 b5 0 dc 0
Vb6 b6 0 dc 0
Vb7 b7 0 dc 0
Xdrv0 code0 b0 vdd 0 sg13g2_buf_1
Xdrv1 code1 b1 vdd 0 sg13g2_buf_1
Xdrv2 code2 b2 vdd 0 sg13g2_buf_1
Xdrv3 code3 b3 vdd 0 sg13g2_buf_1
Xdrv4 code4 b4 vdd 0 sg13g2_buf_1
Xdrv5 code5 b5 vdd 0 sg13g2_buf_1
Xdrv6 code6 b6 vdd 0 sg13g2_buf_1
Xdrv7 code7 b7 vdd 0 sg13g2_buf_1

Xdut iref code0 code1 code2 code3 code4 code5 code6 code7 itune vdd_dac 0 tune_dac

* Load itune with the ring master
Vsense itune master 0
Xmaster master master 0 0 sg13_lv_nmos w=5u l=2.5u ng=8

.control
* Start every operating point with gmin stepping, because Newton from zero fails once a
* driver output is high. Tighten reltol, because a monotonicity margin of a fraction of
* an LSB must be resolved.
* Tighten vntol as well. With the cascoded sources, the default let one code of a
* mismatch sample stop 4 LSB off its true current while no node moved by 1 uV.
option noopiter reltol=1e-5 vntol=1e-8

* Keep results in the constant plot
set curplot = const
let itab = vector(256)
let weight = 2 ^ vector(8)
let every_code = vector(256)
let solved = vector(10)
let vhigh = @vsup[dc]
let ipower = 0
let itune_code255 = 0
let vtune_code255_v = 0

* Solve code 0, each bit alone and code 255
echo progress: operating points at code 0 and 255 and at each bit alone
let point = 0
while point lt 10
  let code = 255
  if point = 0
    let code = 0
  end
  if point gt 0 and point lt 9
    let code = weight[point - 1]
  end
  let bit = 0
  while bit lt 8
    let level = vhigh * (floor(code / weight[bit]) % 2)
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let const.solved[point] = i(vsense)
  if code = 128
    let const.ipower = i(vidd)
  end
  if code = 255
    let const.itune_code255 = i(vsense)
    let const.vtune_code255_v = v(itune)
  end
  destroy
  setplot const
  let point = point + 1
end

* Sum every code from the base and its bits
* Every source is cascoded, so a bit's current barely moves with the itune voltage.
* The sum's error grows with that voltage's swing and is largest at code 255.
let itab = solved[0] + 0 * every_code
let bit = 0
while bit lt 8
  let itab = itab + (floor(every_code / weight[bit]) % 2) * (solved[bit + 1] - solved[0])
  let bit = bit + 1
end
let sum_error_lsb = (itab[255] - itune_code255) / ((itab[255] - itab[0]) / 255)
echo progress: code 255 summed from its bits is $&sum_error_lsb LSB off its own operating point

* Sweep all 256 codes if the sum misses code 255
* Then the bits do not add, for example with a source out of saturation or an operating
* point stopped off its solution, and only the full sweep gives the true steps.
if abs(sum_error_lsb) gt 0.02
  echo progress: operating points at 256 codes because the bits do not add up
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
    destroy
    setplot const
    let code = code + 1
  end
end

* Measure linearity against the end-point line
let lsb = (itab[255] - itab[0]) / 255
let steps = itab[1,255] - itab[0,254]
let step_min_lsb = vecmin(steps) / lsb
let line = itab[0] + lsb * vector(256)
let inl_max_lsb = vecmax(abs(itab - line)) / lsb
let itune_code0_ua = itab[0] * 1e6
let itune_code255_ua = itab[255] * 1e6
let idd_dac_ua = ipower * 1e6
print step_min_lsb
print inl_max_lsb
print itune_code0_ua
print itune_code255_ua
print vtune_code255_v
print idd_dac_ua

* Find the supply margin at code 255
* The margin is the supply drop at which the loss of itune per 10 mV has doubled from
* its value at the corner's own supply.
echo progress: supply margin at code 255
let bit = 0
while bit lt 8
  alter vb$&bit dc = $&vhigh
  let bit = bit + 1
end
let lowest = 0.3
dc vsup $&vhigh $&lowest -0.01
let loss = i(vsense)[0,length(i(vsense))-2] - i(vsense)[1,length(i(vsense))-1]
let steep = loss gt 2 * loss[0]
let first = vecmin(vector(length(loss)) + 1e4 * (1 - steep))
let headroom_mv = first * 10
print headroom_mv
destroy
setplot const
alter vsup dc = $&vhigh

.endc

.end
