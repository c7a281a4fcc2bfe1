Birch-Lock jitter estimate from one ring stage

* Supplies
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* Bias currents, one for each DAC, with their sources' shunts
iiref 0 iref 10u
rshunt iref 0 10meg
iireffree 0 ireffree 10u
rshuntfree ireffree 0 10meg

* Code 128 through standard-cell drivers
vlow low 0 0
vhigh high 0 {vdd}
xdrv0 code0 low vdrive 0 sg13g2_buf_1
xdrv1 code1 low vdrive 0 sg13g2_buf_1
xdrv2 code2 low vdrive 0 sg13g2_buf_1
xdrv3 code3 low vdrive 0 sg13g2_buf_1
xdrv4 code4 low vdrive 0 sg13g2_buf_1
xdrv5 code5 low vdrive 0 sg13g2_buf_1
xdrv6 code6 low vdrive 0 sg13g2_buf_1
xdrv7 code7 high vdrive 0 sg13g2_buf_1

* Opened ring, with every node but n1 set by the bench so that the half-stage
* driving n1 stands alone with its real bias, supply and gate load
xdac iref code0 code1 code2 code3 code4 code5 code6 code7 itune vdd 0 tune_dac
xring itune off vbp p1 n1 p2 n2 p3 n3 p4 n4 tap2 tap2_b tap4 tap4_b vdd 0 ring_core
voff off 0 0
vinput input 0 dc {vdd / 2} ac 1
vp1 p1 input 0
vp2 p2 input 0
vn2 n2 input 0
vp3 p3 input 0
vn3 n3 input 0
vp4 p4 input 0
vn4 n4 input 0

* Free-running copy for the edge slope, started by a short pulse on its injection switch
xdacfree ireffree code0 code1 code2 code3 code4 code5 code6 code7 itunefree vdd 0 tune_dac
xfree itunefree kick vbpfree fp1 fn1 fp2 fn2 fp3 fn3 fp4 fn4 ftap2 ftap2_b ftap4 ftap4_b vdd 0 ring_core
vkick kick_src 0 pulse({vdd} 0 1n 0.2n 0.2n 1 2)
xdrvkick kick kick_src vdrive 0 sg13g2_buf_1

.control
* The figure is an estimate. ngspice has no periodic noise analysis and its
* devices make no noise in a transient, so the stage's noise comes from .noise
* at its switching point and is turned into time through the edge slope of a
* free-running ring. The cells hold no resistors, so all of their noise comes
* from the kit's MOS models.
echo note: rms_ps is an estimate from .noise of one ring stage and not a periodic noise analysis

* Keep the sparse solver, because ngspice runs no noise analysis with KLU
option sparse
option method=gear reltol=1e-3
set curplot = const
let supply = 0
let trip = 0
let slope_rise = 0
let slope_fall = 0
let noise_uv = 0
let lowest_hz = 0

* Find the switching point of the opened half-stage
echo progress: transfer curve of the opened half-stage
op
let const.supply = v(vdd)
destroy
setplot const
let last = supply
dc vinput 0 $&last 1m
let outside = v(n1) - v(input)
let count = length(outside)
let cross = (outside[0,count - 2] gt 0) * (outside[1,count - 1] le 0)
let const.trip = vecmax(cross * v(input)[1,count - 1])
destroy
setplot const
let trip_v = trip
print trip_v

* Measure the edge slope at that point on the free-running copy
echo progress: edge slope of the free-running copy
tran 5p 30n 0 10p
let wave = v(fn1)
let rate = deriv(wave)
let count = length(wave)
let above = wave[1,count - 1] ge const.trip
let below = wave[0,count - 2] lt const.trip
let late = time[1,count - 1] gt 10n
let rise = above * below * late
let fall = (1 - above) * (1 - below) * late
if mean(rise) gt 0 and mean(fall) gt 0
  let const.slope_rise = mean(rise * rate[1,count - 1]) / mean(rise)
  let const.slope_fall = -mean(fall * rate[1,count - 1]) / mean(fall)
else
  echo error: the free-running copy made no edges after 10 ns
end
destroy
setplot const

* Integrate the output noise above the edge's own frequency
* White noise current integrated on the node for half an edge, supply / 2 /
* slope, gives the same variance as a capacitive node's noise above
* slope / (pi^2 vdd), so the band starts there. Slower noise shifts neighbouring edges alike and is
* reset by the injection.
echo progress: noise of the half-stage at its switching point
alter vinput dc = $&trip
noise v(n1) vinput dec 20 1k 100G
setplot noise1
let edge_slope = (const.slope_rise + const.slope_fall) / 2
let const.lowest_hz = edge_slope / (pi ^ 2 * const.supply)
let density = onoise_spectrum ^ 2
let count = length(density)
let step = frequency[1,count - 1] - frequency[0,count - 2]
let inside = frequency[0,count - 2] ge const.lowest_hz
let area = step * (density[0,count - 2] + density[1,count - 1]) / 2
let const.noise_uv = sqrt(mean(inside * area) * (count - 1)) * 1e6
destroy
setplot const

* Turn the noise into time per edge, rising and falling edges alike
* Then let it grow over the edges until the next injection. Each of the 16
* edges of a node over eight periods comes four stages after the one before,
* so edge k carries 4k stage edges, and the RMS over k = 1 to 16 is
* sqrt(4 x 8.5) times one stage's. The latch averages the two halves of a
* stage, which this leaves out, so the estimate errs high.
if slope_rise gt 0 and slope_fall gt 0 and noise_uv gt 0
  let slope_v_per_ns = 1e-9 * sqrt(2 / (1 / slope_rise ^ 2 + 1 / slope_fall ^ 2))
  let edge_jitter_fs = 1e6 * (noise_uv * 1e-6) / slope_v_per_ns
  let rms_ps = edge_jitter_fs * 1e-3 * sqrt(4 * 8.5)
else
  echo error: no slope or no noise, so the estimate fails plainly
  let slope_v_per_ns = 0
  let edge_jitter_fs = 0
  let rms_ps = 1000
end
let slope_rise_v_per_ns = slope_rise * 1e-9
let slope_fall_v_per_ns = slope_fall * 1e-9
print slope_rise_v_per_ns slope_fall_v_per_ns
let band_low_mhz = lowest_hz * 1e-6
print band_low_mhz noise_uv slope_v_per_ns edge_jitter_fs rms_ps
.endc

.end
