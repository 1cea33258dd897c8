int2 loop gain at the balanced operating point
.include spice/loop_values.spice
.include spice/integrator2.spice

vdd vdd 0 {vdd}
xbias ibias1 ibias2 ibias3 vdd 0 bias
xvcm vdd vcmo 0 vcm

* input at the first integrator's output level through 100 Ohm; the control block balances it
vcmin cmin 0 {vdd/2}
vinp inps cmin 0
rinp inps inp 100
vinm inms cmin 0
rinm inms inm 100

* the opamp has a supply source of its own, so that its current can be read
vddota vddota 0 {vdd}
xint2 inp inm outp outm fbp fbm cm1s cm1c cm2s cm2c vcmo ibias2 vddota 0 integrator2

* loop breaks: differential at the outputs, one at each cmfb pair
vprobep fbp outp dc 0 ac 0
vprobem fbm outm dc 0 ac 0
iprobep 0 fbp dc 0 ac 0
iprobem 0 fbm dc 0 ac 0
vprobe1 cm1c cm1s dc 0 ac 0
iprobe1 0 cm1c dc 0 ac 0
vprobe2 cm2c cm2s dc 0 ac 0
iprobe2 0 cm2c dc 0 ac 0

* the peak of x2 at RC -19% and -1 dBFS, from the generated loop values, read as a node voltage in the control block
vpeak peak 0 {x2_peak}

* next stage: Rff2 of the summer, crossed, ending on its virtual grounds at vdd/2
vterm term 0 {vdd/2}
xrff2p outp term 0 rppd w={res_w} l={rff2_l} m=1 b=0
xrff2m outm term 0 rppd w={res_w} l={rff2_l} m=1 b=0

.control
save v(outp) v(outm) v(inps) v(inms) v(xint2.vgp) v(xint2.vgm) v(fbp) v(fbm) v(cm1s) v(cm1c) v(cm2s) v(cm2c)
+ i(vprobep) i(vprobem) i(vprobe1) i(vprobe2) i(vddota) v(peak)
+ @n.xint2.xota.xm1p.nsg13_lv_nmos[vds]
+ @n.xint2.xota.xm1p.nsg13_lv_nmos[vdss]
+ @n.xint2.xota.xm1m.nsg13_lv_nmos[vds]
+ @n.xint2.xota.xm1m.nsg13_lv_nmos[vdss]
+ @n.xint2.xota.xmt.nsg13_lv_nmos[vds]
+ @n.xint2.xota.xmt.nsg13_lv_nmos[vdss]
+ @n.xint2.xota.xm7p.nsg13_lv_nmos[vds]
+ @n.xint2.xota.xm7p.nsg13_lv_nmos[vdss]
+ @n.xint2.xota.xm7m.nsg13_lv_nmos[vds]
+ @n.xint2.xota.xm7m.nsg13_lv_nmos[vdss]
+ @n.xint2.xota.xm8p.nsg13_lv_pmos[vds]
+ @n.xint2.xota.xm8p.nsg13_lv_pmos[vdss]
+ @n.xint2.xota.xm8m.nsg13_lv_pmos[vds]
+ @n.xint2.xota.xm8m.nsg13_lv_pmos[vdss]

* the integrator has no dc feedback, so find the input offsets that balance it and that put its
* output at the peak swings
dc vinp -20m 20m 20u
let vod = v(outp) - v(outm)
let vpeak = v(peak)[0]
let vneg = -vpeak
meas dc inp_balance when vod=0
meas dc inp_peak_high when vod=$&vpeak
meas dc inp_peak_low when vod=$&vneg
set vpeak = "$&vpeak"
set balance = $&inp_balance
set peak_high = $&inp_peak_high
set peak_low = $&inp_peak_low

* output devices at the peak swings
alter vinp = $peak_high
op
let n1 = @n.xint2.xota.xm7p.nsg13_lv_nmos[vds] - @n.xint2.xota.xm7p.nsg13_lv_nmos[vdss]
let n2 = @n.xint2.xota.xm7m.nsg13_lv_nmos[vds] - @n.xint2.xota.xm7m.nsg13_lv_nmos[vdss]
let p1 = @n.xint2.xota.xm8p.nsg13_lv_pmos[vds] - @n.xint2.xota.xm8p.nsg13_lv_pmos[vdss]
let p2 = @n.xint2.xota.xm8m.nsg13_lv_pmos[vds] - @n.xint2.xota.xm8m.nsg13_lv_pmos[vdss]
let lower = (n1 + n2 - abs(n1 - n2)) / 2
let upper = (p1 + p2 - abs(p1 - p2)) / 2
let high = (lower + upper - abs(lower - upper)) / 2
set high = "$&high"
alter vinp = $peak_low
op
let n1 = @n.xint2.xota.xm7p.nsg13_lv_nmos[vds] - @n.xint2.xota.xm7p.nsg13_lv_nmos[vdss]
let n2 = @n.xint2.xota.xm7m.nsg13_lv_nmos[vds] - @n.xint2.xota.xm7m.nsg13_lv_nmos[vdss]
let p1 = @n.xint2.xota.xm8p.nsg13_lv_pmos[vds] - @n.xint2.xota.xm8p.nsg13_lv_pmos[vdss]
let p2 = @n.xint2.xota.xm8m.nsg13_lv_pmos[vds] - @n.xint2.xota.xm8m.nsg13_lv_pmos[vdss]
let lower = (n1 + n2 - abs(n1 - n2)) / 2
let upper = (p1 + p2 - abs(p1 - p2)) / 2
let low = (lower + upper - abs(lower - upper)) / 2
set low = "$&low"
let out_swing_v = $vpeak
let out_sat_margin_mv = 500 * ($high + $low - abs($high - $low))
print out_swing_v out_sat_margin_mv
if out_sat_margin_mv le 0
  echo Error: integrator2 output devices leave saturation at the peak swing
end

* balanced operating point
alter vinp = $balance
op
let in_offset_mv = 1000 * (v(inps) - v(inms))
let out_offset_mv = 1000 * (v(outp) - v(outm))
let out_cm_v = (v(outp) + v(outm)) / 2
let m1p = @n.xint2.xota.xm1p.nsg13_lv_nmos[vds] - @n.xint2.xota.xm1p.nsg13_lv_nmos[vdss]
let m1m = @n.xint2.xota.xm1m.nsg13_lv_nmos[vds] - @n.xint2.xota.xm1m.nsg13_lv_nmos[vdss]
let pair_sat_margin_mv = 500 * (m1p + m1m - abs(m1p - m1m))
let tail_sat_margin_mv = 1000 * (@n.xint2.xota.xmt.nsg13_lv_nmos[vds] - @n.xint2.xota.xmt.nsg13_lv_nmos[vdss])
let balanced = abs(out_offset_mv) lt 20
let ota_supply_ua = -1e6 * i(vddota)
print in_offset_mv out_offset_mv out_cm_v balanced pair_sat_margin_mv tail_sat_margin_mv ota_supply_ua
if balanced eq 0
  echo Error: integrator2 output off balance
end
if pair_sat_margin_mv le 0 | tail_sat_margin_mv le 0
  echo Error: integrator2 input pair or tail out of saturation
end

* return ratios, two injections a loop (Tian)
alter @vprobep[acmag] = 1
alter @vprobem[acmag] = 1
alter @vprobem[acphase] = 180
ac dec 20 1 1g
let va = v(outp) - v(outm)
let vb = v(fbp) - v(fbm)
let vi = v(xint2.vgp) - v(xint2.vgm)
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
