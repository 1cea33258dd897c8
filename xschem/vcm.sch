v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {about 2 uA from vdd, so the divider costs little and still swamps the CMFB gate leakage} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 200 0 1 {name=p2 lab=vss}
C {opin.sym} 200 0 0 0 {name=p3 lab=vcmo}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=R1 w=0.5e-6 l=288e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=n1}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=R2 w=0.5e-6 l=288e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -80 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 0 -20 0 0 {name=l4 lab=vcmo}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=R3 w=0.5e-6 l=288e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 20 0 0 {name=l5 lab=vcmo}
C {lab_pin.sym} 0 80 0 0 {name=l6 lab=n2}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R4 w=0.5e-6 l=288e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 0 {name=l7 lab=n2}
C {lab_pin.sym} 0 180 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 50 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 20 0 0 {name=l9 lab=vcmo}
C {lab_pin.sym} 100 80 0 0 {name=l10 lab=vss}
