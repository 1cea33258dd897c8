.subckt integrator1 inp inm d1p d2p d3p d4p d5p d6p d7p d1m d2m d3m d4m d5m d6m d7m
+ outp outm fbp fbm cm1s cm1c cm2s cm2c vcmo ibias vdd vss
xota vgp vgm outp outm cm1s cm1c cm2s cm2c vcmo ibias vdd vss ota_p

* input resistors: inp drives the virtual ground at the opamp's inm
xrinp1 inp rinp1 vss rppd w={res_w} l={rin_l} m=1 b=0
xrinp2 rinp1 rinp2 vss rppd w={res_w} l={rin_l} m=1 b=0
xrinp3 rinp2 rinp3 vss rppd w={res_w} l={rin_l} m=1 b=0
xrinp4 rinp3 vgm vss rppd w={res_w} l={rin_l} m=1 b=0
xrinm1 inm rinm1 vss rppd w={res_w} l={rin_l} m=1 b=0
xrinm2 rinm1 rinm2 vss rppd w={res_w} l={rin_l} m=1 b=0
xrinm3 rinm2 rinm3 vss rppd w={res_w} l={rin_l} m=1 b=0
xrinm4 rinm3 vgp vss rppd w={res_w} l={rin_l} m=1 b=0

* integrating capacitors, bottom plate on the output side
xc1p vgm fbp cap_cmim w={c1_w} l={c1_w} m=1
xc1m vgp fbm cap_cmim w={c1_w} l={c1_w} m=1

* dac unit resistors, 8 segments each so that their line delay is simulated
xru1p1 d1p ru1p1 vss rppd w={res_w} l={ru_l} m=1 b=0
xru1p2 ru1p1 ru1p2 vss rppd w={res_w} l={ru_l} m=1 b=0
xru1p3 ru1p2 ru1p3 vss rppd w={res_w} l={ru_l} m=1 b=0
xru1p4 ru1p3 ru1p4 vss rppd w={res_w} l={ru_l} m=1 b=0
xru1p5 ru1p4 ru1p5 vss rppd w={res_w} l={ru_l} m=1 b=0
xru1p6 ru1p5 ru1p6 vss rppd w={res_w} l={ru_l} m=1 b=0
xru1p7 ru1p6 ru1p7 vss rppd w={res_w} l={ru_l} m=1 b=0
xru1p8 ru1p7 vgp vss rppd w={res_w} l={ru_l} m=1 b=0
xru1m1 d1m ru1m1 vss rppd w={res_w} l={ru_l} m=1 b=0
xru1m2 ru1m1 ru1m2 vss rppd w={res_w} l={ru_l} m=1 b=0
xru1m3 ru1m2 ru1m3 vss rppd w={res_w} l={ru_l} m=1 b=0
xru1m4 ru1m3 ru1m4 vss rppd w={res_w} l={ru_l} m=1 b=0
xru1m5 ru1m4 ru1m5 vss rppd w={res_w} l={ru_l} m=1 b=0
xru1m6 ru1m5 ru1m6 vss rppd w={res_w} l={ru_l} m=1 b=0
xru1m7 ru1m6 ru1m7 vss rppd w={res_w} l={ru_l} m=1 b=0
xru1m8 ru1m7 vgm vss rppd w={res_w} l={ru_l} m=1 b=0
xru2p1 d2p ru2p1 vss rppd w={res_w} l={ru_l} m=1 b=0
xru2p2 ru2p1 ru2p2 vss rppd w={res_w} l={ru_l} m=1 b=0
xru2p3 ru2p2 ru2p3 vss rppd w={res_w} l={ru_l} m=1 b=0
xru2p4 ru2p3 ru2p4 vss rppd w={res_w} l={ru_l} m=1 b=0
xru2p5 ru2p4 ru2p5 vss rppd w={res_w} l={ru_l} m=1 b=0
xru2p6 ru2p5 ru2p6 vss rppd w={res_w} l={ru_l} m=1 b=0
xru2p7 ru2p6 ru2p7 vss rppd w={res_w} l={ru_l} m=1 b=0
xru2p8 ru2p7 vgp vss rppd w={res_w} l={ru_l} m=1 b=0
xru2m1 d2m ru2m1 vss rppd w={res_w} l={ru_l} m=1 b=0
xru2m2 ru2m1 ru2m2 vss rppd w={res_w} l={ru_l} m=1 b=0
xru2m3 ru2m2 ru2m3 vss rppd w={res_w} l={ru_l} m=1 b=0
xru2m4 ru2m3 ru2m4 vss rppd w={res_w} l={ru_l} m=1 b=0
xru2m5 ru2m4 ru2m5 vss rppd w={res_w} l={ru_l} m=1 b=0
xru2m6 ru2m5 ru2m6 vss rppd w={res_w} l={ru_l} m=1 b=0
xru2m7 ru2m6 ru2m7 vss rppd w={res_w} l={ru_l} m=1 b=0
xru2m8 ru2m7 vgm vss rppd w={res_w} l={ru_l} m=1 b=0
xru3p1 d3p ru3p1 vss rppd w={res_w} l={ru_l} m=1 b=0
xru3p2 ru3p1 ru3p2 vss rppd w={res_w} l={ru_l} m=1 b=0
xru3p3 ru3p2 ru3p3 vss rppd w={res_w} l={ru_l} m=1 b=0
xru3p4 ru3p3 ru3p4 vss rppd w={res_w} l={ru_l} m=1 b=0
xru3p5 ru3p4 ru3p5 vss rppd w={res_w} l={ru_l} m=1 b=0
xru3p6 ru3p5 ru3p6 vss rppd w={res_w} l={ru_l} m=1 b=0
xru3p7 ru3p6 ru3p7 vss rppd w={res_w} l={ru_l} m=1 b=0
xru3p8 ru3p7 vgp vss rppd w={res_w} l={ru_l} m=1 b=0
xru3m1 d3m ru3m1 vss rppd w={res_w} l={ru_l} m=1 b=0
xru3m2 ru3m1 ru3m2 vss rppd w={res_w} l={ru_l} m=1 b=0
xru3m3 ru3m2 ru3m3 vss rppd w={res_w} l={ru_l} m=1 b=0
xru3m4 ru3m3 ru3m4 vss rppd w={res_w} l={ru_l} m=1 b=0
xru3m5 ru3m4 ru3m5 vss rppd w={res_w} l={ru_l} m=1 b=0
xru3m6 ru3m5 ru3m6 vss rppd w={res_w} l={ru_l} m=1 b=0
xru3m7 ru3m6 ru3m7 vss rppd w={res_w} l={ru_l} m=1 b=0
xru3m8 ru3m7 vgm vss rppd w={res_w} l={ru_l} m=1 b=0
xru4p1 d4p ru4p1 vss rppd w={res_w} l={ru_l} m=1 b=0
xru4p2 ru4p1 ru4p2 vss rppd w={res_w} l={ru_l} m=1 b=0
xru4p3 ru4p2 ru4p3 vss rppd w={res_w} l={ru_l} m=1 b=0
xru4p4 ru4p3 ru4p4 vss rppd w={res_w} l={ru_l} m=1 b=0
xru4p5 ru4p4 ru4p5 vss rppd w={res_w} l={ru_l} m=1 b=0
xru4p6 ru4p5 ru4p6 vss rppd w={res_w} l={ru_l} m=1 b=0
xru4p7 ru4p6 ru4p7 vss rppd w={res_w} l={ru_l} m=1 b=0
xru4p8 ru4p7 vgp vss rppd w={res_w} l={ru_l} m=1 b=0
xru4m1 d4m ru4m1 vss rppd w={res_w} l={ru_l} m=1 b=0
xru4m2 ru4m1 ru4m2 vss rppd w={res_w} l={ru_l} m=1 b=0
xru4m3 ru4m2 ru4m3 vss rppd w={res_w} l={ru_l} m=1 b=0
xru4m4 ru4m3 ru4m4 vss rppd w={res_w} l={ru_l} m=1 b=0
xru4m5 ru4m4 ru4m5 vss rppd w={res_w} l={ru_l} m=1 b=0
xru4m6 ru4m5 ru4m6 vss rppd w={res_w} l={ru_l} m=1 b=0
xru4m7 ru4m6 ru4m7 vss rppd w={res_w} l={ru_l} m=1 b=0
xru4m8 ru4m7 vgm vss rppd w={res_w} l={ru_l} m=1 b=0
xru5p1 d5p ru5p1 vss rppd w={res_w} l={ru_l} m=1 b=0
xru5p2 ru5p1 ru5p2 vss rppd w={res_w} l={ru_l} m=1 b=0
xru5p3 ru5p2 ru5p3 vss rppd w={res_w} l={ru_l} m=1 b=0
xru5p4 ru5p3 ru5p4 vss rppd w={res_w} l={ru_l} m=1 b=0
xru5p5 ru5p4 ru5p5 vss rppd w={res_w} l={ru_l} m=1 b=0
xru5p6 ru5p5 ru5p6 vss rppd w={res_w} l={ru_l} m=1 b=0
xru5p7 ru5p6 ru5p7 vss rppd w={res_w} l={ru_l} m=1 b=0
xru5p8 ru5p7 vgp vss rppd w={res_w} l={ru_l} m=1 b=0
xru5m1 d5m ru5m1 vss rppd w={res_w} l={ru_l} m=1 b=0
xru5m2 ru5m1 ru5m2 vss rppd w={res_w} l={ru_l} m=1 b=0
xru5m3 ru5m2 ru5m3 vss rppd w={res_w} l={ru_l} m=1 b=0
xru5m4 ru5m3 ru5m4 vss rppd w={res_w} l={ru_l} m=1 b=0
xru5m5 ru5m4 ru5m5 vss rppd w={res_w} l={ru_l} m=1 b=0
xru5m6 ru5m5 ru5m6 vss rppd w={res_w} l={ru_l} m=1 b=0
xru5m7 ru5m6 ru5m7 vss rppd w={res_w} l={ru_l} m=1 b=0
xru5m8 ru5m7 vgm vss rppd w={res_w} l={ru_l} m=1 b=0
xru6p1 d6p ru6p1 vss rppd w={res_w} l={ru_l} m=1 b=0
xru6p2 ru6p1 ru6p2 vss rppd w={res_w} l={ru_l} m=1 b=0
xru6p3 ru6p2 ru6p3 vss rppd w={res_w} l={ru_l} m=1 b=0
xru6p4 ru6p3 ru6p4 vss rppd w={res_w} l={ru_l} m=1 b=0
xru6p5 ru6p4 ru6p5 vss rppd w={res_w} l={ru_l} m=1 b=0
xru6p6 ru6p5 ru6p6 vss rppd w={res_w} l={ru_l} m=1 b=0
xru6p7 ru6p6 ru6p7 vss rppd w={res_w} l={ru_l} m=1 b=0
xru6p8 ru6p7 vgp vss rppd w={res_w} l={ru_l} m=1 b=0
xru6m1 d6m ru6m1 vss rppd w={res_w} l={ru_l} m=1 b=0
xru6m2 ru6m1 ru6m2 vss rppd w={res_w} l={ru_l} m=1 b=0
xru6m3 ru6m2 ru6m3 vss rppd w={res_w} l={ru_l} m=1 b=0
xru6m4 ru6m3 ru6m4 vss rppd w={res_w} l={ru_l} m=1 b=0
xru6m5 ru6m4 ru6m5 vss rppd w={res_w} l={ru_l} m=1 b=0
xru6m6 ru6m5 ru6m6 vss rppd w={res_w} l={ru_l} m=1 b=0
xru6m7 ru6m6 ru6m7 vss rppd w={res_w} l={ru_l} m=1 b=0
xru6m8 ru6m7 vgm vss rppd w={res_w} l={ru_l} m=1 b=0
xru7p1 d7p ru7p1 vss rppd w={res_w} l={ru_l} m=1 b=0
xru7p2 ru7p1 ru7p2 vss rppd w={res_w} l={ru_l} m=1 b=0
xru7p3 ru7p2 ru7p3 vss rppd w={res_w} l={ru_l} m=1 b=0
xru7p4 ru7p3 ru7p4 vss rppd w={res_w} l={ru_l} m=1 b=0
xru7p5 ru7p4 ru7p5 vss rppd w={res_w} l={ru_l} m=1 b=0
xru7p6 ru7p5 ru7p6 vss rppd w={res_w} l={ru_l} m=1 b=0
xru7p7 ru7p6 ru7p7 vss rppd w={res_w} l={ru_l} m=1 b=0
xru7p8 ru7p7 vgp vss rppd w={res_w} l={ru_l} m=1 b=0
xru7m1 d7m ru7m1 vss rppd w={res_w} l={ru_l} m=1 b=0
xru7m2 ru7m1 ru7m2 vss rppd w={res_w} l={ru_l} m=1 b=0
xru7m3 ru7m2 ru7m3 vss rppd w={res_w} l={ru_l} m=1 b=0
xru7m4 ru7m3 ru7m4 vss rppd w={res_w} l={ru_l} m=1 b=0
xru7m5 ru7m4 ru7m5 vss rppd w={res_w} l={ru_l} m=1 b=0
xru7m6 ru7m5 ru7m6 vss rppd w={res_w} l={ru_l} m=1 b=0
xru7m7 ru7m6 ru7m7 vss rppd w={res_w} l={ru_l} m=1 b=0
xru7m8 ru7m7 vgm vss rppd w={res_w} l={ru_l} m=1 b=0
.ends integrator1
