int1 loop gain at the balanced operating point
.include spice/loop_values.spice
.include spice/integrator1.spice

vdd vdd 0 {vdd}
xbias ibias1 ibias2 ibias3 vdd 0 bias
xvcm vdd vcmo 0 vcm

* references; the dac rests at count 4 (elements 1 to 4 selected)
vrefp refps 0 0.7
rrefp refps refp 100
vrefn refns 0 0.1
rrefn refns refn 100

* input near the level that balances count 4; the control block trims it
vinp inps 0 {0.4 + 0.3/7}
rinp inps inp 100
vinm inms 0 {0.4 - 0.3/7}
rinm inms inm 100

* the opamp has a supply source of its own, so that its current can be read
vddota vddota 0 {vdd}
xint1 inp inm refp refp refp refp refn refn refn refn refn refn refn refp refp refp
+ outp outm fbp fbm cm1s cm1c cm2s cm2c vcmo ibias1 vddota 0 integrator1

* loop breaks: differential at the outputs, one at each cmfb pair
vprobep fbp outp dc 0 ac 0
vprobem fbm outm dc 0 ac 0
iprobep 0 fbp dc 0 ac 0
iprobem 0 fbm dc 0 ac 0
vprobe1 cm1c cm1s dc 0 ac 0
iprobe1 0 cm1c dc 0 ac 0
vprobe2 cm2c cm2s dc 0 ac 0
iprobe2 0 cm2c dc 0 ac 0

* next stage: R2 of integrator2 and Rff1, Cx of the summer, ending on virtual grounds at vdd/2
vterm term 0 {vdd/2}
xr2p1 outp r2p1 0 rppd w={res_w} l={r2_l} m=1 b=0
xr2p2 r2p1 r2p2 0 rppd w={res_w} l={r2_l} m=1 b=0
xr2p3 r2p2 r2p3 0 rppd w={res_w} l={r2_l} m=1 b=0
xr2p4 r2p3 term 0 rppd w={res_w} l={r2_l} m=1 b=0
xr2m1 outm r2m1 0 rppd w={res_w} l={r2_l} m=1 b=0
xr2m2 r2m1 r2m2 0 rppd w={res_w} l={r2_l} m=1 b=0
xr2m3 r2m2 r2m3 0 rppd w={res_w} l={r2_l} m=1 b=0
xr2m4 r2m3 term 0 rppd w={res_w} l={r2_l} m=1 b=0
xrff1p1 outp rff1p1 0 rppd w={res_w} l={rff1_l} m=1 b=0
xrff1p2 rff1p1 rff1p2 0 rppd w={res_w} l={rff1_l} m=1 b=0
xrff1p3 rff1p2 rff1p3 0 rppd w={res_w} l={rff1_l} m=1 b=0
xrff1p4 rff1p3 term 0 rppd w={res_w} l={rff1_l} m=1 b=0
xrff1m1 outm rff1m1 0 rppd w={res_w} l={rff1_l} m=1 b=0
xrff1m2 rff1m1 rff1m2 0 rppd w={res_w} l={rff1_l} m=1 b=0
xrff1m3 rff1m2 rff1m3 0 rppd w={res_w} l={rff1_l} m=1 b=0
xrff1m4 rff1m3 term 0 rppd w={res_w} l={rff1_l} m=1 b=0
xcxp outp term cap_cmim w={cx_w} l={cx_w} m=1
xcxm outm term cap_cmim w={cx_w} l={cx_w} m=1

.control
save v(vdd) v(outp) v(outm) v(inps) v(inms) v(xint1.vgp) v(xint1.vgm) v(fbp) v(fbm) v(cm1s) v(cm1c) v(cm2s) v(cm2c)
+ i(vprobep) i(vprobem) i(vprobe1) i(vprobe2) i(vddota)
+ @n.xint1.xota.xm1p.nsg13_lv_pmos[vds] @n.xint1.xota.xm1p.nsg13_lv_pmos[vdss]
+ @n.xint1.xota.xm1m.nsg13_lv_pmos[vds] @n.xint1.xota.xm1m.nsg13_lv_pmos[vdss]
+ @n.xint1.xota.xmt.nsg13_lv_pmos[vds] @n.xint1.xota.xmt.nsg13_lv_pmos[vdss]
+ @n.xint1.xota.xm8p.nsg13_lv_nmos[vds] @n.xint1.xota.xm8p.nsg13_lv_nmos[vdss]
+ @n.xint1.xota.xm8m.nsg13_lv_nmos[vds] @n.xint1.xota.xm8m.nsg13_lv_nmos[vdss]
+ @n.xint1.xota.xm7p.nsg13_lv_pmos[vds] @n.xint1.xota.xm7p.nsg13_lv_pmos[vdss]
+ @n.xint1.xota.xm7m.nsg13_lv_pmos[vds] @n.xint1.xota.xm7m.nsg13_lv_pmos[vdss]

* the integrator has no dc feedback, so find the input that balances the dac
dc vinp 0.4379 0.4479 25u
let vod = v(outp) - v(outm)
let vpeak = v(vdd)[0] - 0.3
let vneg = -vpeak
meas dc inp_balance when vod=0
meas dc inp_peak_high when vod=$&vpeak
meas dc inp_peak_low when vod=$&vneg
set vpeak = "$&vpeak"
set balance = $&inp_balance
set peak_high = $&inp_peak_high
set peak_low = $&inp_peak_low

* output devices at the peak swings, each output 0.15 V from its rail
alter vinp = $peak_high
op
let m8p = @n.xint1.xota.xm8p.nsg13_lv_nmos[vds] - @n.xint1.xota.xm8p.nsg13_lv_nmos[vdss]
let m8m = @n.xint1.xota.xm8m.nsg13_lv_nmos[vds] - @n.xint1.xota.xm8m.nsg13_lv_nmos[vdss]
let m7p = @n.xint1.xota.xm7p.nsg13_lv_pmos[vds] - @n.xint1.xota.xm7p.nsg13_lv_pmos[vdss]
let m7m = @n.xint1.xota.xm7m.nsg13_lv_pmos[vds] - @n.xint1.xota.xm7m.nsg13_lv_pmos[vdss]
let lower = (m8p + m8m - abs(m8p - m8m)) / 2
let upper = (m7p + m7m - abs(m7p - m7m)) / 2
let high = (lower + upper - abs(lower - upper)) / 2
set high = "$&high"
alter vinp = $peak_low
op
let m8p = @n.xint1.xota.xm8p.nsg13_lv_nmos[vds] - @n.xint1.xota.xm8p.nsg13_lv_nmos[vdss]
let m8m = @n.xint1.xota.xm8m.nsg13_lv_nmos[vds] - @n.xint1.xota.xm8m.nsg13_lv_nmos[vdss]
let m7p = @n.xint1.xota.xm7p.nsg13_lv_pmos[vds] - @n.xint1.xota.xm7p.nsg13_lv_pmos[vdss]
let m7m = @n.xint1.xota.xm7m.nsg13_lv_pmos[vds] - @n.xint1.xota.xm7m.nsg13_lv_pmos[vdss]
let lower = (m8p + m8m - abs(m8p - m8m)) / 2
let upper = (m7p + m7m - abs(m7p - m7m)) / 2
let low = (lower + upper - abs(lower - upper)) / 2
set low = "$&low"
let out_swing_v = $vpeak
let out_sat_margin_mv = 500 * ($high + $low - abs($high - $low))
print out_swing_v out_sat_margin_mv

* balanced operating point
alter vinp = $balance
op
let in_diff_mv = 1000 * (v(inps) - v(inms))
let out_offset_mv = 1000 * (v(outp) - v(outm))
let out_cm_v = (v(outp) + v(outm)) / 2
let m1p = @n.xint1.xota.xm1p.nsg13_lv_pmos[vds] - @n.xint1.xota.xm1p.nsg13_lv_pmos[vdss]
let m1m = @n.xint1.xota.xm1m.nsg13_lv_pmos[vds] - @n.xint1.xota.xm1m.nsg13_lv_pmos[vdss]
let pair_sat_margin_mv = 500 * (m1p + m1m - abs(m1p - m1m))
let tail_sat_margin_mv = 1000 * (@n.xint1.xota.xmt.nsg13_lv_pmos[vds] - @n.xint1.xota.xmt.nsg13_lv_pmos[vdss])
let balanced = abs(out_offset_mv) lt 20 & pair_sat_margin_mv gt 0 & tail_sat_margin_mv gt 0
let ota_supply_ua = -1e6 * i(vddota)
print in_diff_mv out_offset_mv out_cm_v balanced pair_sat_margin_mv tail_sat_margin_mv ota_supply_ua
if balanced eq 0
  echo Error: integrator1 output off balance
end

* return ratios, two injections a loop (Tian)
alter @vprobep[acmag] = 1
alter @vprobem[acmag] = 1
alter @vprobem[acphase] = 180
ac dec 20 1 1g
let va = v(outp) - v(outm)
let vb = v(fbp) - v(fbm)
let vi = v(xint1.vgp) - v(xint1.vgm)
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
