.subckt summer x1p x1m x2p x2m outp outm fbp fbm cm1s cm1c cm2s cm2c vcmo ibias vdd vss
xota vsp vsm outp outm cm1s cm1c cm2s cm2c vcmo ibias vdd vss ota_n

* x1 straight through Rff1 and the feed-in capacitor Cx
xrff1p1 x1p rff1p1 vss rppd w={res_w} l={rff1_l} m=1 b=0
xrff1p2 rff1p1 rff1p2 vss rppd w={res_w} l={rff1_l} m=1 b=0
xrff1p3 rff1p2 rff1p3 vss rppd w={res_w} l={rff1_l} m=1 b=0
xrff1p4 rff1p3 vsm vss rppd w={res_w} l={rff1_l} m=1 b=0
xrff1m1 x1m rff1m1 vss rppd w={res_w} l={rff1_l} m=1 b=0
xrff1m2 rff1m1 rff1m2 vss rppd w={res_w} l={rff1_l} m=1 b=0
xrff1m3 rff1m2 rff1m3 vss rppd w={res_w} l={rff1_l} m=1 b=0
xrff1m4 rff1m3 vsp vss rppd w={res_w} l={rff1_l} m=1 b=0
xcxp x1p vsm cap_cmim w={cx_w} l={cx_w} m=1
xcxm x1m vsp cap_cmim w={cx_w} l={cx_w} m=1

* x2 crossed through Rff2, which gives its path the positive sign
xrff2p1 x2p rff2p1 vss rppd w={res_w} l={rff2_l} m=1 b=0
xrff2p2 rff2p1 rff2p2 vss rppd w={res_w} l={rff2_l} m=1 b=0
xrff2p3 rff2p2 rff2p3 vss rppd w={res_w} l={rff2_l} m=1 b=0
xrff2p4 rff2p3 vsp vss rppd w={res_w} l={rff2_l} m=1 b=0
xrff2m1 x2m rff2m1 vss rppd w={res_w} l={rff2_l} m=1 b=0
xrff2m2 rff2m1 rff2m2 vss rppd w={res_w} l={rff2_l} m=1 b=0
xrff2m3 rff2m2 rff2m3 vss rppd w={res_w} l={rff2_l} m=1 b=0
xrff2m4 rff2m3 vsm vss rppd w={res_w} l={rff2_l} m=1 b=0

* feedback resistors to the output plates
xrfp1 vsm rfp1 vss rppd w={res_w} l={rf_l} m=1 b=0
xrfp2 rfp1 rfp2 vss rppd w={res_w} l={rf_l} m=1 b=0
xrfp3 rfp2 rfp3 vss rppd w={res_w} l={rf_l} m=1 b=0
xrfp4 rfp3 fbp vss rppd w={res_w} l={rf_l} m=1 b=0
xrfm1 vsp rfm1 vss rppd w={res_w} l={rf_l} m=1 b=0
xrfm2 rfm1 rfm2 vss rppd w={res_w} l={rf_l} m=1 b=0
xrfm3 rfm2 rfm3 vss rppd w={res_w} l={rf_l} m=1 b=0
xrfm4 rfm3 fbm vss rppd w={res_w} l={rf_l} m=1 b=0

* wire loads until the block is drawn
xcvsp vsp vss cparasitic c=20f
xcvsm vsm vss cparasitic c=20f
xcoutp outp vss cparasitic c=50f
xcoutm outm vss cparasitic c=50f
.ends summer
