summer loop gain, Cx step and output swing
.include spice/loop_values.spice
.include spice/summer.spice
.include spice/quantizer.spice

vdd vdd 0 {vdd}
xbias ibias1 ibias2 ibias3 vdd 0 bias
xvcm vdd vcmo 0 vcm

* x1 and x2 each from a floating differential source, centred on vdd/2 by two equal 100 Ohm resistors
vcmin cmin 0 {vdd/2}
vx1 x1s x1r dc 0 pwl(0 0 100n 0 1u 0.45)
rx1p x1s cmin 100
rx1m x1r cmin 100
vx2 x2s x2r 0
rx2p x2s cmin 100
rx2m x2r cmin 100

* the opamp has a supply source of its own, so that its current can be read
vddota vddota 0 {vdd}
xsum x1s x1r x2s x2r outp outm fbp fbm cm1s cm1c cm2s cm2c vcmo ibias3 vddota 0 summer

* loop breaks: differential at the outputs, one at each cmfb pair
vprobep fbp outp dc 0 ac 0
vprobem fbm outm dc 0 ac 0
iprobep 0 fbp dc 0 ac 0
iprobem 0 fbm dc 0 ac 0
vprobe1 cm1c cm1s dc 0 ac 0
iprobe1 0 cm1c dc 0 ac 0
vprobe2 cm2c cm2s dc 0 ac 0
iprobe2 0 cm2c dc 0 ac 0

* the peak of y at RC -19% and -1 dBFS and the settling time from the DAC update to the next sample,
* from the generated loop values, read as node voltages in the control block
vpeak peak 0 {y_peak}
vsettle settle 0 {settle_time}

* next stage: the quantizer itself, with clk held low so that every coupling plate tracks y
* through its switch, as it does while the summer settles; references and clock through
* the source resistances of the modulator bench
vrefps refps 0 0.7
rrefp refps vrefp 10
vrefns refns 0 0.1
rrefn refns vrefn 10
vclk clks 0 0
rclk clks clk 50
xquant outp outm clk vrefp vrefn therm1 therm2 therm3 therm4 therm5 therm6 therm7 clkout vdd 0 quantizer
xwt1 therm1 0 cparasitic c=20f
xwt2 therm2 0 cparasitic c=20f
xwt3 therm3 0 cparasitic c=20f
xwt4 therm4 0 cparasitic c=20f
xwt5 therm5 0 cparasitic c=20f
xwt6 therm6 0 cparasitic c=20f
xwt7 therm7 0 cparasitic c=20f
xwclk clkout 0 cparasitic c=30f

* KLU, as in quantizer_levels: the quantizer's operating point at 1.08 V and -40 C
.option klu

.control
save v(outp) v(outm) v(x1s) v(x1r) v(xsum.vsp) v(xsum.vsm) v(fbp) v(fbm) v(cm1s) v(cm1c) v(cm2s) v(cm2c)
+ i(vprobep) i(vprobem) i(vprobe1) i(vprobe2) i(vddota) v(vdd) v(peak) v(settle)
+ @n.xsum.xota.xm1p.nsg13_lv_nmos[vds]
+ @n.xsum.xota.xm1p.nsg13_lv_nmos[vdss]
+ @n.xsum.xota.xm1m.nsg13_lv_nmos[vds]
+ @n.xsum.xota.xm1m.nsg13_lv_nmos[vdss]
+ @n.xsum.xota.xmt.nsg13_lv_nmos[vds]
+ @n.xsum.xota.xmt.nsg13_lv_nmos[vdss]
+ @n.xsum.xota.xm7p.nsg13_lv_nmos[vds]
+ @n.xsum.xota.xm7p.nsg13_lv_nmos[vdss]
+ @n.xsum.xota.xm7m.nsg13_lv_nmos[vds]
+ @n.xsum.xota.xm7m.nsg13_lv_nmos[vdss]
+ @n.xsum.xota.xm8p.nsg13_lv_pmos[vds]
+ @n.xsum.xota.xm8p.nsg13_lv_pmos[vdss]
+ @n.xsum.xota.xm8m.nsg13_lv_pmos[vds]
+ @n.xsum.xota.xm8m.nsg13_lv_pmos[vdss]

* output devices at the peak swings
dc vx2 -0.8 0.8 2m
let vod = v(outp) - v(outm)
let vpeak = v(peak)[0]
let vneg = -vpeak
meas dc x2_peak_high when vod=$&vpeak
meas dc x2_peak_low when vod=$&vneg
set vpeak = "$&vpeak"
set peak_high = $&x2_peak_high
set peak_low = $&x2_peak_low
alter vx2 = $peak_high
op
let n1 = @n.xsum.xota.xm7p.nsg13_lv_nmos[vds] - @n.xsum.xota.xm7p.nsg13_lv_nmos[vdss]
let n2 = @n.xsum.xota.xm7m.nsg13_lv_nmos[vds] - @n.xsum.xota.xm7m.nsg13_lv_nmos[vdss]
let p1 = @n.xsum.xota.xm8p.nsg13_lv_pmos[vds] - @n.xsum.xota.xm8p.nsg13_lv_pmos[vdss]
let p2 = @n.xsum.xota.xm8m.nsg13_lv_pmos[vds] - @n.xsum.xota.xm8m.nsg13_lv_pmos[vdss]
let lower = (n1 + n2 - abs(n1 - n2)) / 2
let upper = (p1 + p2 - abs(p1 - p2)) / 2
let high = (lower + upper - abs(lower - upper)) / 2
set high = "$&high"
alter vx2 = $peak_low
op
let n1 = @n.xsum.xota.xm7p.nsg13_lv_nmos[vds] - @n.xsum.xota.xm7p.nsg13_lv_nmos[vdss]
let n2 = @n.xsum.xota.xm7m.nsg13_lv_nmos[vds] - @n.xsum.xota.xm7m.nsg13_lv_nmos[vdss]
let p1 = @n.xsum.xota.xm8p.nsg13_lv_pmos[vds] - @n.xsum.xota.xm8p.nsg13_lv_pmos[vdss]
let p2 = @n.xsum.xota.xm8m.nsg13_lv_pmos[vds] - @n.xsum.xota.xm8m.nsg13_lv_pmos[vdss]
let lower = (n1 + n2 - abs(n1 - n2)) / 2
let upper = (p1 + p2 - abs(p1 - p2)) / 2
let low = (lower + upper - abs(lower - upper)) / 2
set low = "$&low"
let out_swing_v = $vpeak
let out_sat_margin_mv = 500 * ($high + $low - abs($high - $low))
print out_swing_v out_sat_margin_mv
if out_sat_margin_mv le 0
  echo Error: summer output devices leave saturation at the peak swing
end

* operating point with both inputs at rest
alter vx2 = 0
op
let out_offset_mv = 1000 * (v(outp) - v(outm))
let out_cm_v = (v(outp) + v(outm)) / 2
let m1p = @n.xsum.xota.xm1p.nsg13_lv_nmos[vds] - @n.xsum.xota.xm1p.nsg13_lv_nmos[vdss]
let m1m = @n.xsum.xota.xm1m.nsg13_lv_nmos[vds] - @n.xsum.xota.xm1m.nsg13_lv_nmos[vdss]
let pair_sat_margin_mv = 500 * (m1p + m1m - abs(m1p - m1m))
let tail_sat_margin_mv = 1000 * (@n.xsum.xota.xmt.nsg13_lv_nmos[vds] - @n.xsum.xota.xmt.nsg13_lv_nmos[vdss])
let ota_supply_ua = -1e6 * i(vddota)
print out_offset_mv out_cm_v pair_sat_margin_mv tail_sat_margin_mv ota_supply_ua
if pair_sat_margin_mv le 0 | tail_sat_margin_mv le 0
  echo Error: summer input pair or tail out of saturation
end

* the feed-in step: x1 ramps from 100 ns, so Cx forces a current step into the summing node,
* as the DAC update does at T/2 plus the driver delay; the residual is read at the next sample,
* against the straight line fitted to 1.5 T and 2 T after the step
tran 0.5n 1u
let y = v(outp) - v(outm)
let sample = 100n + v(settle)[0]
meas tran y0 find y at=100n
meas tran y1 find y at=$&sample
meas tran y2 find y at=588.3n
meas tran y3 find y at=750.9n
let slope = (y3 - y2) / (750.9n - 588.3n)
let settled = y2 - slope * (588.3n - sample)
let start = y2 - slope * (588.3n - 100n)
let cx_residual_pct = 100 * abs(y1 - settled) / abs(start - y0)
print cx_residual_pct
if cx_residual_pct gt 1
  echo Error: the Cx step is not settled at the next sample
end

* return ratios, two injections a loop (Tian)
alter @vprobep[acmag] = 1
alter @vprobem[acmag] = 1
alter @vprobem[acphase] = 180
ac dec 20 1 1g
let va = v(outp) - v(outm)
let vb = v(fbp) - v(fbm)
let vi = v(xsum.vsp) - v(xsum.vsm)
wrdata loop_dm_v.txt va vb vi
alter @vprobep[acmag] = 0
alter @vprobem[acmag] = 0
alter @iprobep[acmag] = 1
alter @iprobem[acmag] = 1
alter @iprobem[acphase] = 180
ac dec 20 1 1g
let is = -(i(vprobep) - i(vprobem)) / 2
wrdata loop_dm_i.txt is
alter @iprobep[acmag] = 0
alter @iprobem[acmag] = 0

alter @vprobe1[acmag] = 1
ac dec 20 1 1g
let va = v(cm1s)
let vb = v(cm1c)
wrdata loop_cm1_v.txt va vb
alter @vprobe1[acmag] = 0
alter @iprobe1[acmag] = 1
ac dec 20 1 1g
let is = -i(vprobe1)
wrdata loop_cm1_i.txt is
alter @iprobe1[acmag] = 0

alter @vprobe2[acmag] = 1
ac dec 20 1 1g
let va = v(cm2s)
let vb = v(cm2c)
wrdata loop_cm2_v.txt va vb
alter @vprobe2[acmag] = 0
alter @iprobe2[acmag] = 1
ac dec 20 1 1g
let is = -i(vprobe2)
wrdata loop_cm2_i.txt is
.endc
.end
