.subckt summer x1p x1m x2p x2m outp outm fbp fbm cm1s cm1c cm2s cm2c vcmo ibias vdd vss
xota vsp vsm outp outm cm1s cm1c cm2s cm2c vcmo ibias vdd vss ota_n

* x1 straight through Rff1 and the feed-in capacitor Cx
xrff1p x1p vsm vss rppd w={res_w} l={rff1_l} m=1 b=0
xrff1m x1m vsp vss rppd w={res_w} l={rff1_l} m=1 b=0
xcxp x1p vsm cap_cmim w={cx_w} l={cx_w} m=1
xcxm x1m vsp cap_cmim w={cx_w} l={cx_w} m=1

* x2 crossed through Rff2, which gives its path the positive sign
xrff2p x2p vsp vss rppd w={res_w} l={rff2_l} m=1 b=0
xrff2m x2m vsm vss rppd w={res_w} l={rff2_l} m=1 b=0

* feedback resistors to the output plates
xrfp vsm fbp vss rppd w={res_w} l={rf_l} m=1 b=0
xrfm vsp fbm vss rppd w={res_w} l={rf_l} m=1 b=0

* wire loads until the block is drawn
xcvsp vsp vss cparasitic c=20f
xcvsm vsm vss cparasitic c=20f
xcoutp outp vss cparasitic c=50f
xcoutm outm vss cparasitic c=50f
.ends summer
