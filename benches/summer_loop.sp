summer loop gain, Cx step and output swing
.include spice/loop_values.spice
.include spice/summer.spice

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

* next stage: the input plates of the seven comparators (10 um square, as in the comparator), far side at vdd/2
vterm term 0 {vdd/2}
xcqp1 outp term cap_cmim w=10u l=10u m=1
xcqm1 outm term cap_cmim w=10u l=10u m=1
xcqp2 outp term cap_cmim w=10u l=10u m=1
xcqm2 outm term cap_cmim w=10u l=10u m=1
xcqp3 outp term cap_cmim w=10u l=10u m=1
xcqm3 outm term cap_cmim w=10u l=10u m=1
xcqp4 outp term cap_cmim w=10u l=10u m=1
xcqm4 outm term cap_cmim w=10u l=10u m=1
xcqp5 outp term cap_cmim w=10u l=10u m=1
xcqm5 outm term cap_cmim w=10u l=10u m=1
xcqp6 outp term cap_cmim w=10u l=10u m=1
xcqm6 outm term cap_cmim w=10u l=10u m=1
xcqp7 outp term cap_cmim w=10u l=10u m=1
xcqm7 outm term cap_cmim w=10u l=10u m=1

.control
save v(outp) v(outm) v(x1s) v(x1r) v(xsum.vsp) v(xsum.vsm) v(fbp) v(fbm) v(cm1s) v(cm1c) v(cm2s) v(cm2c)
+ i(vprobep) i(vprobem) i(vprobe1) i(vprobe2) i(vddota) v(vdd)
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

* output devices at the peak swings, each output 0.15 V from its rail
dc vx2 -0.8 0.8 2m
let vod = v(outp) - v(outm)
let vpeak = v(vdd)[0] - 0.3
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

* the feed-in step: x1 ramps from 100 ns, so Cx forces a current step into the summing node;
* the straight line fitted to 1.5 T and 2 T after the step is where the output settles
tran 0.5n 1u
let y = v(outp) - v(outm)
meas tran y0 find y at=100n
meas tran y1 find y at=262.76n
meas tran y2 find y at=588.3n
meas tran y3 find y at=750.9n
let slope = (y3 - y2) / (750.9n - 588.3n)
let settled = y2 - slope * (588.3n - 262.76n)
let start = y2 - slope * (588.3n - 100n)
let cx_residual_pct = 100 * abs(y1 - settled) / abs(start - y0)
print cx_residual_pct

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
