.subckt integrator2 inp inm outp outm fbp fbm cm1s cm1c cm2s cm2c vcmo ibias vdd vss
xota vgp vgm outp outm cm1s cm1c cm2s cm2c vcmo ibias vdd vss ota_n

* input resistors, straight: inp drives the virtual ground at the opamp's inm
xr2p inp vgm vss rppd w={res_w} l={r2_l} m=1 b=0
xr2m inm vgp vss rppd w={res_w} l={r2_l} m=1 b=0

* integrating capacitors, bottom plate on the output side
xc2p vgm fbp cap_cmim w={c2_w} l={c2_w} m=1
xc2m vgp fbm cap_cmim w={c2_w} l={c2_w} m=1

* across the virtual grounds: halves the feedback factor, so the loop crosses below the opamp's lead zero
xcvg vgp vgm cap_cmim w={cvg_w} l={cvg_w} m=1

* wire loads until the block is drawn
xcvgp vgp vss cparasitic c=20f
xcvgm vgm vss cparasitic c=20f
xcoutp outp vss cparasitic c=40f
xcoutm outm vss cparasitic c=40f
.ends integrator2
