int1 loop gain at the balanced operating point
.include spice/loop_values.spice
.include spice/integrator1.spice
.include build/xschem/bias.spice
.include build/xschem/vcm.spice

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

* the peak of x1 at RC -19% and -1 dBFS, from the generated loop values, read as a node voltage in the control block
vpeak peak 0 {x1_peak}

* next stage: R2 of integrator2 and Rff1, Cx of the summer, ending on virtual grounds at vdd/2
vterm term 0 {vdd/2}
xr2p outp term 0 rppd w={res_w} l={r2_l} m=1 b=0
xr2m outm term 0 rppd w={res_w} l={r2_l} m=1 b=0
xrff1p outp term 0 rppd w={res_w} l={rff1_l} m=1 b=0
xrff1m outm term 0 rppd w={res_w} l={rff1_l} m=1 b=0
xcxp outp term cap_cmim w={cx_w} l={cx_w} m=1
xcxm outm term cap_cmim w={cx_w} l={cx_w} m=1

* copies of the judged devices at their originals' terminal voltages, read through sensors that draw no current,
* because an extracted netlist renumbers the block's own devices
esm1p_d sm1p_d 0 xint1.xota.o1p 0 1
esm1m_d sm1m_d 0 xint1.xota.o1m 0 1
esm1_s sm1_s 0 xint1.xota.tail 0 1
esmt_g smt_g 0 xint1.xota.pb 0 1
esm7p_g sm7p_g 0 xint1.xota.pgp 0 1
esm7m_g sm7m_g 0 xint1.xota.pgm 0 1
esm8p_g sm8p_g 0 xint1.xota.o1p 0 1
esm8m_g sm8m_g 0 xint1.xota.o1m 0 1
esm_gp sm_gp 0 xint1.vgp 0 1
esm_gm sm_gm 0 xint1.vgm 0 1
esm_vdd sm_vdd 0 vddota 0 1
esm_outp sm_outp 0 outp 0 1
esm_outm sm_outm 0 outm 0 1
xsm1p sm1p_d sm_gp sm1_s sm1_s sg13_lv_pmos w=160u l=4u ng=16 m=1 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xsm1m sm1m_d sm_gm sm1_s sm1_s sg13_lv_pmos w=160u l=4u ng=16 m=1 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xsmt sm1_s smt_g sm_vdd sm_vdd sg13_lv_pmos w=12u l=4u ng=3 m=1 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xsm8p sm_outp sm8p_g 0 0 sg13_lv_nmos w=10u l=0.13u ng=10 m=1 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xsm8m sm_outm sm8m_g 0 0 sg13_lv_nmos w=10u l=0.13u ng=10 m=1 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xsm7p sm_outp sm7p_g sm_vdd sm_vdd sg13_lv_pmos w=10u l=0.5u ng=5 m=1 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xsm7m sm_outm sm7m_g sm_vdd sm_vdd sg13_lv_pmos w=10u l=0.5u ng=5 m=1 as=2.2p ad=2.2p ps=14.2u pd=14.2u

* the extracted integrator's coupling capacitors make the default solver's fill-in costly
.option klu

.control
save v(vdd) v(peak) v(outp) v(outm) v(inps) v(inms) v(xint1.vgp) v(xint1.vgm) v(fbp) v(fbm) v(cm1s) v(cm1c) v(cm2s) v(cm2c)
+ i(vprobep) i(vprobem) i(vprobe1) i(vprobe2) i(vddota)
+ @n.xsm1p.nsg13_lv_pmos[vds] @n.xsm1p.nsg13_lv_pmos[vdss]
+ @n.xsm1m.nsg13_lv_pmos[vds] @n.xsm1m.nsg13_lv_pmos[vdss]
+ @n.xsmt.nsg13_lv_pmos[vds] @n.xsmt.nsg13_lv_pmos[vdss]
+ @n.xsm8p.nsg13_lv_nmos[vds] @n.xsm8p.nsg13_lv_nmos[vdss]
+ @n.xsm8m.nsg13_lv_nmos[vds] @n.xsm8m.nsg13_lv_nmos[vdss]
+ @n.xsm7p.nsg13_lv_pmos[vds] @n.xsm7p.nsg13_lv_pmos[vdss]
+ @n.xsm7m.nsg13_lv_pmos[vds] @n.xsm7m.nsg13_lv_pmos[vdss]

* the integrator has no dc feedback, so find the input that balances the dac
dc vinp 0.4379 0.4479 25u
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
let m8p = @n.xsm8p.nsg13_lv_nmos[vds] - @n.xsm8p.nsg13_lv_nmos[vdss]
let m8m = @n.xsm8m.nsg13_lv_nmos[vds] - @n.xsm8m.nsg13_lv_nmos[vdss]
let m7p = @n.xsm7p.nsg13_lv_pmos[vds] - @n.xsm7p.nsg13_lv_pmos[vdss]
let m7m = @n.xsm7m.nsg13_lv_pmos[vds] - @n.xsm7m.nsg13_lv_pmos[vdss]
let lower = (m8p + m8m - abs(m8p - m8m)) / 2
let upper = (m7p + m7m - abs(m7p - m7m)) / 2
let high = (lower + upper - abs(lower - upper)) / 2
set high = "$&high"
alter vinp = $peak_low
op
let m8p = @n.xsm8p.nsg13_lv_nmos[vds] - @n.xsm8p.nsg13_lv_nmos[vdss]
let m8m = @n.xsm8m.nsg13_lv_nmos[vds] - @n.xsm8m.nsg13_lv_nmos[vdss]
let m7p = @n.xsm7p.nsg13_lv_pmos[vds] - @n.xsm7p.nsg13_lv_pmos[vdss]
let m7m = @n.xsm7m.nsg13_lv_pmos[vds] - @n.xsm7m.nsg13_lv_pmos[vdss]
let lower = (m8p + m8m - abs(m8p - m8m)) / 2
let upper = (m7p + m7m - abs(m7p - m7m)) / 2
let low = (lower + upper - abs(lower - upper)) / 2
set low = "$&low"
let out_swing_v = $vpeak
let out_sat_margin_mv = 500 * ($high + $low - abs($high - $low))
print out_swing_v out_sat_margin_mv

if out_sat_margin_mv le 0
  echo Error: integrator1 output devices leave saturation at the peak swing
end

* balanced operating point
alter vinp = $balance
op
let in_diff_mv = 1000 * (v(inps) - v(inms))
let out_offset_mv = 1000 * (v(outp) - v(outm))
let out_cm_v = (v(outp) + v(outm)) / 2
let m1p = @n.xsm1p.nsg13_lv_pmos[vds] - @n.xsm1p.nsg13_lv_pmos[vdss]
let m1m = @n.xsm1m.nsg13_lv_pmos[vds] - @n.xsm1m.nsg13_lv_pmos[vdss]
let pair_sat_margin_mv = 500 * (m1p + m1m - abs(m1p - m1m))
let tail_sat_margin_mv = 1000 * (@n.xsmt.nsg13_lv_pmos[vds] - @n.xsmt.nsg13_lv_pmos[vdss])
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
rusage everything
.endc
.end
