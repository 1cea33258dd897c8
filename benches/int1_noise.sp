int1 input-referred noise at the balanced operating point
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
vinp inps 0 dc {0.4 + 0.3/7} ac 1
rinp inps inp 100
vinm inms 0 {0.4 - 0.3/7}
rinm inms inm 100

* the opamp has a supply source of its own, so that its current can be read
vddota vddota 0 {vdd}
xint1 inp inm refp refp refp refp refn refn refn refn refn refn refn refp refp refp
+ outp outm fbp fbm cm1s cm1c cm2s cm2c vcmo ibias1 vddota 0 integrator1

* the outputs drive their feedback plates directly
vjoinp fbp outp 0
vjoinm fbm outm 0
vjoin1 cm1c cm1s 0
vjoin2 cm2c cm2s 0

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
esm_gp sm_gp 0 xint1.vgp 0 1
esm_gm sm_gm 0 xint1.vgm 0 1
esm_vdd sm_vdd 0 vddota 0 1
xsm1p sm1p_d sm_gp sm1_s sm1_s sg13_lv_pmos w=160u l=4u ng=16 m=1 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xsm1m sm1m_d sm_gm sm1_s sm1_s sg13_lv_pmos w=160u l=4u ng=16 m=1 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xsmt sm1_s smt_g sm_vdd sm_vdd sg13_lv_pmos w=12u l=4u ng=3 m=1 as=2.88p ad=2.88p ps=17.44u pd=17.44u

.control
save v(outp) v(outm) v(inps) v(inms) i(vddota)
+ @n.xsm1p.nsg13_lv_pmos[vds] @n.xsm1p.nsg13_lv_pmos[vdss]
+ @n.xsm1m.nsg13_lv_pmos[vds] @n.xsm1m.nsg13_lv_pmos[vdss]
+ @n.xsmt.nsg13_lv_pmos[vds] @n.xsmt.nsg13_lv_pmos[vdss]

* the integrator has no dc feedback, so find the input that balances the dac
dc vinp 0.4379 0.4479 25u
let vod = v(outp) - v(outm)
meas dc inp_balance when vod=0
set balance = $&inp_balance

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

* input-referred to the p input source, which sets the differential input
delete all
noise v(outp, outm) vinp dec 20 10 100k
setplot noise1
wrdata noise_in.txt inoise_spectrum
rusage everything
.endc
.end
