quantizer levels and latch-node range at the extreme taps
.include spice/quantizer.spice

.param tclk=325.52n tfirst=20n ymax={vdd-0.3}

vdd vdd 0 {vdd}
vrp refps 0 0.7
rrp refps vrefp 100
crp vrefp 0 10p
vrn refns 0 0.1
rrn refns vrefn 100
crn vrefn 0 10p
vclk clks 0 pulse(0 {vdd} {tfirst} 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 100
cclk clk 0 1p

* y steps 162.8 ns after each sample, when the DAC would move it: two idle clocks at 0,
* then one clock at each level, from the negative extreme to the positive one
.param t0={tfirst+162.8n}
vyd yd 0 pwl(0 0 {t0+2*tclk} 0 {t0+2*tclk+1n} {-ymax} {t0+3*tclk} {-ymax} {t0+3*tclk+1n} -0.35
+ {t0+4*tclk} -0.35 {t0+4*tclk+1n} -0.2 {t0+5*tclk} -0.2 {t0+5*tclk+1n} -0.07
+ {t0+6*tclk} -0.07 {t0+6*tclk+1n} 0.07 {t0+7*tclk} 0.07 {t0+7*tclk+1n} 0.2
+ {t0+8*tclk} 0.2 {t0+8*tclk+1n} 0.35 {t0+9*tclk} 0.35 {t0+9*tclk+1n} {ymax})
byp yps 0 v={vdd/2}+v(yd)/2
bym yms 0 v={vdd/2}-v(yd)/2
ryp yps yp 1k
rym yms ym 1k

xquant yp ym clk vrefp vrefn therm1 therm2 therm3 therm4 therm5 therm6 therm7 clkout vdd 0 quantizer
xw1 therm1 0 cparasitic c=20f
xw2 therm2 0 cparasitic c=20f
xw3 therm3 0 cparasitic c=20f
xw4 therm4 0 cparasitic c=20f
xw5 therm5 0 cparasitic c=20f
xw6 therm6 0 cparasitic c=20f
xw7 therm7 0 cparasitic c=20f
xwc clkout 0 cparasitic c=30f

* KLU: at 1.08 V and -40 C the sparse solver's first Newton step of the operating point went to NaN
* in the clock generator, and every fallback after it failed.
.option klu

* The largest step is 5 ns. With 10 and 20 ns steps a rising clock edge after a long quiet step
* stopped the run with timestep too small, naming the top of the ladder; with the ladder's rppd
* segments as ideal resistors in a trial copy the same deck ran through.
.tran 20n {tfirst+11*tclk+5n} 0 5n
.control
run
let tclk = 325.52n
let vhalf = v(vdd)[0]/2
let expected = vector(8)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 2
let expected[3] = 3
let expected[4] = 4
let expected[5] = 5
let expected[6] = 6
let expected[7] = 7
let wrong = 0
let hold = v(vdd)[0]
let n = 0
while n lt 8
  let tread = 20.5n + (n + 3)*tclk + 162.8n
  meas tran c1 find v(therm1) at=$&tread
  meas tran c2 find v(therm2) at=$&tread
  meas tran c3 find v(therm3) at=$&tread
  meas tran c4 find v(therm4) at=$&tread
  meas tran c5 find v(therm5) at=$&tread
  meas tran c6 find v(therm6) at=$&tread
  meas tran c7 find v(therm7) at=$&tread
  meas tran h1 find v(xquant.xcomp1.nb) at=$&tread
  meas tran h2 find v(xquant.xcomp2.nb) at=$&tread
  meas tran h3 find v(xquant.xcomp3.nb) at=$&tread
  meas tran h4 find v(xquant.xcomp4.nb) at=$&tread
  meas tran h5 find v(xquant.xcomp5.nb) at=$&tread
  meas tran h6 find v(xquant.xcomp6.nb) at=$&tread
  meas tran h7 find v(xquant.xcomp7.nb) at=$&tread
  let ones = (c1 gt vhalf) + (c2 gt vhalf) + (c3 gt vhalf) + (c4 gt vhalf) + (c5 gt vhalf) + (c6 gt vhalf) + (c7 gt vhalf)
  echo level $&n ones $&ones
  if ones ne expected[n]
    let wrong = wrong + 1
  end
  let outs = abs(vector(7))
  let outs[0] = abs(c1 - vhalf)
  let outs[1] = abs(c2 - vhalf)
  let outs[2] = abs(c3 - vhalf)
  let outs[3] = abs(c4 - vhalf)
  let outs[4] = abs(c5 - vhalf)
  let outs[5] = abs(c6 - vhalf)
  let outs[6] = abs(c7 - vhalf)
  let holds = abs(vector(7))
  let holds[0] = abs(h1 - vhalf)
  let holds[1] = abs(h2 - vhalf)
  let holds[2] = abs(h3 - vhalf)
  let holds[3] = abs(h4 - vhalf)
  let holds[4] = abs(h5 - vhalf)
  let holds[5] = abs(h6 - vhalf)
  let holds[6] = abs(h7 - vhalf)
  let hold = min(hold, min(vecmin(outs), vecmin(holds)))
  let n = n + 1
end

* latch nodes of the comparators on the extreme taps, over the levels
let tstart = 20.5n + 2*tclk
let x1 = v(xquant.xcomp1.xl)
let y1 = v(xquant.xcomp1.yl)
let x7 = v(xquant.xcomp7.xl)
let y7 = v(xquant.xcomp7.yl)
meas tran x1max max x1 from=$&tstart
meas tran y1max max y1 from=$&tstart
meas tran x7max max x7 from=$&tstart
meas tran y7max max y7 from=$&tstart
meas tran x1min min x1 from=$&tstart
meas tran y1min min y1 from=$&tstart
meas tran x7min min x7 from=$&tstart
meas tran y7min min y7 from=$&tstart
let node_peak_v = max(max(x1max, y1max), max(x7max, y7max))
let node_low_v = min(min(x1min, y1min), min(x7min, y7min))
let high_margin_mv = 1000*(v(vdd)[0] - node_peak_v)
let low_margin_mv = 1000*node_low_v
let overshoot_mv = -min(high_margin_mv, low_margin_mv)

* droop while tracking with y held, from 20 ns after lc closes to the next sample: comparator 4
* near its threshold in an idle clock, judged, and the high node of comparator 1 at the positive
* extreme, printed only, since its off latch devices leak to the low node there and the decision is
* far from the threshold
meas tran tlc10 when v(xquant.lc)=$&vhalf rise=11
meas tran tlc1 when v(xquant.lc)=$&vhalf rise=2
let tconnect = tlc10 + 20n
let tsample = 20.5n + 11*tclk - 1n
meas tran xconnect find x1 at=$&tconnect
meas tran xsample find x1 at=$&tsample
let tidle = tlc1 + 20n
let tidleend = 20.5n + 2*tclk - 1n
meas tran x4connect find v(xquant.xcomp4.x) at=$&tidle
meas tran x4sample find v(xquant.xcomp4.x) at=$&tidleend
let xy4 = v(xquant.xcomp4.x) - v(xquant.xcomp4.y)
meas tran d4connect find xy4 at=$&tidle
meas tran d4sample find xy4 at=$&tidleend
let droop_mv = 1000*abs(x4sample - x4connect)
let extreme_drift_mv = 1000*(xsample - xconnect)
let droop_xy_mv = 1000*abs(d4sample - d4connect)

* hold closing after the logic's clock edge, and reset settling of x and y just before lm opens,
* at every falling edge over the levels
let vnine = 0.9*v(vdd)[0]
let hold_after = 1
let settle = 0
let k = 3
while k le 11
  meas tran tclkout when v(clkout)=$&vhalf fall=$&k
  meas tran tldfall when v(xquant.ld)=$&vhalf fall=$&k
  let hold_after = min(hold_after, tldfall - tclkout)
  meas tran tlmopen when v(xquant.lm)=$&vnine fall=$&k
  meas tran mid find v(xquant.vmid) at=$&tlmopen
  meas tran sx1 find v(xquant.xcomp1.x) at=$&tlmopen
  meas tran sy1 find v(xquant.xcomp1.y) at=$&tlmopen
  let settle = max(settle, max(abs(sx1 - sy1), max(abs(sx1 - mid), abs(sy1 - mid))))
  meas tran sx2 find v(xquant.xcomp2.x) at=$&tlmopen
  meas tran sy2 find v(xquant.xcomp2.y) at=$&tlmopen
  let settle = max(settle, max(abs(sx2 - sy2), max(abs(sx2 - mid), abs(sy2 - mid))))
  meas tran sx3 find v(xquant.xcomp3.x) at=$&tlmopen
  meas tran sy3 find v(xquant.xcomp3.y) at=$&tlmopen
  let settle = max(settle, max(abs(sx3 - sy3), max(abs(sx3 - mid), abs(sy3 - mid))))
  meas tran sx4 find v(xquant.xcomp4.x) at=$&tlmopen
  meas tran sy4 find v(xquant.xcomp4.y) at=$&tlmopen
  let settle = max(settle, max(abs(sx4 - sy4), max(abs(sx4 - mid), abs(sy4 - mid))))
  meas tran sx5 find v(xquant.xcomp5.x) at=$&tlmopen
  meas tran sy5 find v(xquant.xcomp5.y) at=$&tlmopen
  let settle = max(settle, max(abs(sx5 - sy5), max(abs(sx5 - mid), abs(sy5 - mid))))
  meas tran sx6 find v(xquant.xcomp6.x) at=$&tlmopen
  meas tran sy6 find v(xquant.xcomp6.y) at=$&tlmopen
  let settle = max(settle, max(abs(sx6 - sy6), max(abs(sx6 - mid), abs(sy6 - mid))))
  meas tran sx7 find v(xquant.xcomp7.x) at=$&tlmopen
  meas tran sy7 find v(xquant.xcomp7.y) at=$&tlmopen
  let settle = max(settle, max(abs(sx7 - sy7), max(abs(sx7 - mid), abs(sy7 - mid))))
  let k = k + 1
end
let hold_after_clock_ns = 1e9*hold_after
let reset_settle_mv = 1000*settle

* Floating plates, from the moment lc is off to the moment lt starts to turn on, both at 10% of
* VDD. At the half-way point of lt the edge's feedthrough lifts a plate by about 30 mV for a
* fraction of a nanosecond, and how much of it the time points caught changed with the tolerance.
let voff = 0.1*v(vdd)[0]
let plate_high = 0
let plate_low = v(vdd)[0]
let k = 3
while k le 11
  meas tran tfloat when v(xquant.lc)=$&voff fall=$&k
  meas tran tdock when v(xquant.lt)=$&voff rise=$&k
  meas tran plate_top max v(xquant.xcomp1.pp) from=$&tfloat to=$&tdock
  meas tran plate_bottom min v(xquant.xcomp1.pp) from=$&tfloat to=$&tdock
  let plate_high = max(plate_high, plate_top)
  let plate_low = min(plate_low, plate_bottom)
  meas tran plate_top max v(xquant.xcomp1.pm) from=$&tfloat to=$&tdock
  meas tran plate_bottom min v(xquant.xcomp1.pm) from=$&tfloat to=$&tdock
  let plate_high = max(plate_high, plate_top)
  let plate_low = min(plate_low, plate_bottom)
  meas tran plate_top max v(xquant.xcomp2.pp) from=$&tfloat to=$&tdock
  meas tran plate_bottom min v(xquant.xcomp2.pp) from=$&tfloat to=$&tdock
  let plate_high = max(plate_high, plate_top)
  let plate_low = min(plate_low, plate_bottom)
  meas tran plate_top max v(xquant.xcomp2.pm) from=$&tfloat to=$&tdock
  meas tran plate_bottom min v(xquant.xcomp2.pm) from=$&tfloat to=$&tdock
  let plate_high = max(plate_high, plate_top)
  let plate_low = min(plate_low, plate_bottom)
  meas tran plate_top max v(xquant.xcomp3.pp) from=$&tfloat to=$&tdock
  meas tran plate_bottom min v(xquant.xcomp3.pp) from=$&tfloat to=$&tdock
  let plate_high = max(plate_high, plate_top)
  let plate_low = min(plate_low, plate_bottom)
  meas tran plate_top max v(xquant.xcomp3.pm) from=$&tfloat to=$&tdock
  meas tran plate_bottom min v(xquant.xcomp3.pm) from=$&tfloat to=$&tdock
  let plate_high = max(plate_high, plate_top)
  let plate_low = min(plate_low, plate_bottom)
  meas tran plate_top max v(xquant.xcomp4.pp) from=$&tfloat to=$&tdock
  meas tran plate_bottom min v(xquant.xcomp4.pp) from=$&tfloat to=$&tdock
  let plate_high = max(plate_high, plate_top)
  let plate_low = min(plate_low, plate_bottom)
  meas tran plate_top max v(xquant.xcomp4.pm) from=$&tfloat to=$&tdock
  meas tran plate_bottom min v(xquant.xcomp4.pm) from=$&tfloat to=$&tdock
  let plate_high = max(plate_high, plate_top)
  let plate_low = min(plate_low, plate_bottom)
  meas tran plate_top max v(xquant.xcomp5.pp) from=$&tfloat to=$&tdock
  meas tran plate_bottom min v(xquant.xcomp5.pp) from=$&tfloat to=$&tdock
  let plate_high = max(plate_high, plate_top)
  let plate_low = min(plate_low, plate_bottom)
  meas tran plate_top max v(xquant.xcomp5.pm) from=$&tfloat to=$&tdock
  meas tran plate_bottom min v(xquant.xcomp5.pm) from=$&tfloat to=$&tdock
  let plate_high = max(plate_high, plate_top)
  let plate_low = min(plate_low, plate_bottom)
  meas tran plate_top max v(xquant.xcomp6.pp) from=$&tfloat to=$&tdock
  meas tran plate_bottom min v(xquant.xcomp6.pp) from=$&tfloat to=$&tdock
  let plate_high = max(plate_high, plate_top)
  let plate_low = min(plate_low, plate_bottom)
  meas tran plate_top max v(xquant.xcomp6.pm) from=$&tfloat to=$&tdock
  meas tran plate_bottom min v(xquant.xcomp6.pm) from=$&tfloat to=$&tdock
  let plate_high = max(plate_high, plate_top)
  let plate_low = min(plate_low, plate_bottom)
  meas tran plate_top max v(xquant.xcomp7.pp) from=$&tfloat to=$&tdock
  meas tran plate_bottom min v(xquant.xcomp7.pp) from=$&tfloat to=$&tdock
  let plate_high = max(plate_high, plate_top)
  let plate_low = min(plate_low, plate_bottom)
  meas tran plate_top max v(xquant.xcomp7.pm) from=$&tfloat to=$&tdock
  meas tran plate_bottom min v(xquant.xcomp7.pm) from=$&tfloat to=$&tdock
  let plate_high = max(plate_high, plate_top)
  let plate_low = min(plate_low, plate_bottom)
  let k = k + 1
end
let plate_margin_mv = 1000*min(v(vdd)[0] - plate_high, plate_low)

* mid-rail level over the levels
let tto = 20.5n + 11*tclk
meas tran vmid_avg avg v(xquant.vmid) from=$&tstart to=$&tto
let vmid_mv = 1000*vmid_avg

* supply and reference currents over eight clocks
let tfrom = 20.5n + 3*tclk
meas tran ivdd avg i(vdd) from=$&tfrom to=$&tto
meas tran ivrefp avg i(vrp) from=$&tfrom to=$&tto
let supply_ua = -1e6*ivdd
let reference_ua = -1e6*ivrefp
let wrong_levels = wrong
let hold_margin_mv = 1000*hold
print wrong_levels overshoot_mv high_margin_mv low_margin_mv hold_margin_mv vmid_mv droop_mv droop_xy_mv extreme_drift_mv supply_ua reference_ua
print hold_after_clock_ns reset_settle_mv plate_margin_mv
* At 50 mV of forward bias a drain junction conducts a few times its saturation current, far below
* any current in the comparator, and the gate-edge excursions last under a nanosecond.
if overshoot_mv gt 50
  echo "Error: a latch node of an extreme comparator goes more than 50 mV past a rail"
end
if hold_margin_mv lt 300
  echo "Error: a held bit is within 300 mV of the bridge threshold at 162.8 ns"
end
if (vmid_mv lt 300) or (vmid_mv gt 600)
  echo "Error: the mid-rail level is outside 300 to 600 mV"
end
if (droop_mv gt 5) or (droop_xy_mv gt 1)
  echo "Error: x of comparator 4 droops by more than 5 mV, or x - y by more than 1 mV, while it tracks"
end
rusage everything
.endc
