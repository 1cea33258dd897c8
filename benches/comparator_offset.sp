comparator offset at the mid tap
* The row draws seeded samples; signoff swaps in the corner's own mismatch sections for each of them.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch

.param tclk=325.52n tfirst=20n

* supply, references and clock from the bench, each pin with its pad capacitance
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

* y from the summing amplifier's closed-loop output resistance, with its wire and the inputs of the
* six comparators that this bench leaves out
vyp yps 0 dc {vdd/2}
vym yms 0 dc {vdd/2}
ryp yps yp 1k
rym yms ym 1k
xwyp yp 0 cparasitic c=150f
xwym ym 0 cparasitic c=150f

xclock clk phlc phlcb phlt phltb phl phlb phld phldb phlr phlm clkout vdd 0 clockgen
xladder vrefp vrefn t1 t3 t5 t7 t9 t11 t13 vmid vleakn vleakp vdd 0 ladder
xcomp yp ym t7 t7 phlc phlcb phlt phltb phl phlb phld phldb phlr vmid phlm vleakn vleakp out vdd 0 comparator

* phase wires, with the gates of the six comparators that this bench leaves out
xwlc phlc 0 cparasitic c=80f
xwlcb phlcb 0 cparasitic c=80f
xwlt phlt 0 cparasitic c=80f
xwltb phltb 0 cparasitic c=80f
xwl phl 0 cparasitic c=60f
xwlb phlb 0 cparasitic c=100f
xwld phld 0 cparasitic c=40f
xwldb phldb 0 cparasitic c=40f
xwlr phlr 0 cparasitic c=40f
xwlm phlm 0 cparasitic c=60f
xwclk clkout 0 cparasitic c=30f
xwout out 0 cparasitic c=20f

* KLU, as in quantizer_levels
.option klu

.control
let tclk = 325.52n
let tfirst = 20.5n
let tread = 162.8n

* The trip point is found by ramps that reverse at each crossing and halve their step, so each
* crossing upward follows decisions 0 and each crossing downward follows decisions 1. The logic
* reads the bit 162.8 ns after the sample, which is also when y is moved, as the DAC would move it.
let cycle = 2
let tstop = tfirst + cycle*tclk + tread
stop when time > $&tstop
* The largest step is 5 ns, as in quantizer_levels.
tran 20n 20u 0 5n
let vsupply = v(vdd)[0]
let vhalf = vsupply/2

* settled x - y at the end of lc, y at vcmo against the middle tap
meas tran tsample when v(phlc)=$&vhalf fall=3
let tend = tsample - 1n
let tearly = tsample - 51n
let xmy = v(xcomp.x) - v(xcomp.y)
meas tran xy_end find xmy at=$&tend
meas tran xy_early find xmy at=$&tearly
let xy_end_lc_mv = 1000*xy_end
let xy_settle_mv = 1000*(xy_end - xy_early)

* plate transfer: when lc closes, the common level of x and y rises by the plate gain (about 0.8)
* times the step from the tap to y, so it stays near zero when the lc switches do not close. The
* charge of the lc switches adds about 30 mV, which lifts the gain toward 1.1 at 1.08 V.
* x and y are taken as lt starts to open, because the plate switches' charge kicks the floating plates
* and x until lc closes
let vnine = 0.9*vsupply
meas tran tbefore when v(phlt)=$&vnine fall=2
let xycm = (v(xcomp.x) + v(xcomp.y))/2
meas tran cm_reset find xycm at=$&tbefore
meas tran cm_track find xycm at=$&tend
meas tran tap_level find v(t7) at=$&tend
let cm_step_mv = 1000*(cm_track - cm_reset)
let plate_gain = (cm_track - cm_reset)/(vhalf - tap_level)
if (plate_gain lt 0.6) or (plate_gain gt 1.4)
  echo "Error: the plate transfer gain is outside 0.6 to 1.4, so the plates do not follow y"
end

* phase edges in the first cycle, from the clock's rising and falling edges
meas tran tclkrise when v(clk)=$&vhalf rise=2
meas tran tclkfall when v(clk)=$&vhalf fall=2
meas tran edge1 when v(phlc)=$&vhalf fall=2
meas tran edge2 when v(phl)=$&vhalf rise=2
meas tran edge3 when v(phld)=$&vhalf rise=2
meas tran edge4 when v(clkout)=$&vhalf fall=2
meas tran edge5 when v(phld)=$&vhalf fall=2
meas tran edge6 when v(phl)=$&vhalf fall=2
meas tran edge7 when v(phlr)=$&vhalf rise=2
meas tran edge8 when v(phlt)=$&vhalf rise=2
meas tran edge9 when v(phlm)=$&vhalf rise=2
meas tran edge10 when v(phlm)=$&vhalf fall=2
meas tran edge11 when v(phlr)=$&vhalf fall=2
meas tran edge12 when v(phlt)=$&vhalf fall=2
meas tran edge13 when v(phlc)=$&vhalf rise=2
let lc_fall_ns = 1e9*(edge1 - tclkrise)
let l_rise_ns = 1e9*(edge2 - tclkrise)
let ld_rise_ns = 1e9*(edge3 - tclkrise)
let clkout_fall_ns = 1e9*(edge4 - tclkfall)
let ld_fall_ns = 1e9*(edge5 - tclkfall)
let l_fall_ns = 1e9*(edge6 - tclkfall)
let lr_rise_ns = 1e9*(edge7 - tclkfall)
let lt_rise_ns = 1e9*(edge8 - tclkfall)
let lm_rise_ns = 1e9*(edge9 - tclkfall)
let lm_fall_ns = 1e9*(edge10 - tclkfall)
let lr_fall_ns = 1e9*(edge11 - tclkfall)
let lt_fall_ns = 1e9*(edge12 - tclkfall)
let lc_rise_ns = 1e9*(edge13 - tclkfall)
let order = (lc_fall_ns lt l_rise_ns) and (l_rise_ns lt ld_rise_ns)
let order = order and (clkout_fall_ns lt ld_fall_ns) and (ld_fall_ns lt l_fall_ns) and (l_fall_ns lt lr_rise_ns)
let order = order and (lr_rise_ns lt lt_rise_ns) and (lt_rise_ns lt lm_rise_ns) and (lm_rise_ns lt lm_fall_ns)
let order = order and (lm_fall_ns lt lr_fall_ns) and (lr_fall_ns lt lt_fall_ns) and (lt_fall_ns lt lc_rise_ns)
if order = 0
  echo "Error: the comparator phases are out of order"
end

* time the latch has: from the rise of l to the logic's clock edge
let latch_time_ns = 1e9*(edge4 - edge2)

let ydiff = 0
let ystep = 8m
let direction = 0
let lo_up = 0
let hi_up = 0
let lo_down = 0
let hi_down = 0
let up_found = 0
let down_found = 0
let hold_margin = vsupply
let inputs = vector(41)
let resolutions = vector(41)
while cycle lt 40
  let latches = cycle + 1
  let tlatch = -1
  let tresolved = -1
  meas tran tlatch when v(phl)=$&vhalf rise=$&latches
  let latch_swing = abs(v(xcomp.xl) - v(xcomp.yl))
  meas tran tresolved when latch_swing=$&vhalf td=$&tlatch rise=1
  if (tlatch lt 0) or (tresolved lt tlatch)
    echo "Error: the latch did not resolve in clock $&cycle"
  end
  let inputs[cycle] = ydiff
  let resolutions[cycle] = tresolved - tlatch
  let last = length(time) - 1
  let decision = v(out)[last] gt vhalf
  let nb_margin = abs(v(xcomp.nb)[last] - vhalf)
  let out_margin = abs(v(out)[last] - vhalf)
  let hold_margin = min(hold_margin, min(nb_margin, out_margin))
  if direction = 0
    let direction = 1 - 2*decision
  else
    if (direction gt 0) and decision
      let hi_up = ydiff
      let lo_up = ydiff - ystep
      let up_found = 1
      let direction = -1
      let ystep = ystep/2
    end
    if (direction lt 0) and (decision = 0)
      let lo_down = ydiff
      let hi_down = ydiff + ystep
      let down_found = 1
      let direction = 1
      let ystep = ystep/2
    end
  end
  if ystep lt 0.4m
    break
  end
  if abs(ydiff) gt 0.1
    break
  end
  let ydiff = ydiff + direction*ystep
  let yplus = vhalf + ydiff/2
  let yminus = vhalf - ydiff/2
  alter vyp dc = $&yplus
  alter vym dc = $&yminus
  let cycle = cycle + 1
  let tstop = tfirst + cycle*tclk + tread
  delete all
  stop when time > $&tstop
  resume
end
if (up_found = 0) or (down_found = 0) or (ystep ge 0.4m)
  echo "Error: no trip point within 100 mV and 40 clocks"
end

let trip_up_mv = 500*(lo_up + hi_up)

* The bisection ends with inputs within a few tenths of a mV of the trip point. The slowest decision
* on an input within 1 mV of it stands for the resolution time of a 1 mV input, which it can only exceed.
let near = 0
let resolution = 0
let c = 2
while c le cycle
  if abs(1000*inputs[c] - (trip_up_mv + 500*(lo_down + hi_down))/2) le 1
    let near = near + 1
    let resolution = max(resolution, resolutions[c])
  end
  let c = c + 1
end
if near = 0
  echo "Error: no decision within 1 mV of the trip point"
end
let resolution_ns = 1e9*resolution
let resolution_margin_ns = latch_time_ns - resolution_ns
let trip_down_mv = 500*(lo_down + hi_down)
let offset_mv = (trip_up_mv + trip_down_mv)/2
let hysteresis_mv = trip_up_mv - trip_down_mv
let hold_margin_mv = 1000*hold_margin
let clocks = cycle
print offset_mv trip_up_mv trip_down_mv hysteresis_mv
print xy_end_lc_mv xy_settle_mv cm_step_mv plate_gain hold_margin_mv clocks
print lc_fall_ns l_rise_ns ld_rise_ns clkout_fall_ns ld_fall_ns l_fall_ns lr_rise_ns lt_rise_ns lm_rise_ns lm_fall_ns lr_fall_ns lt_fall_ns lc_rise_ns
print latch_time_ns resolution_ns resolution_margin_ns near
if abs(hysteresis_mv) gt 5
  echo "Error: the trip point depends on the previous decision by more than 5 mV"
end
rusage everything
.endc
