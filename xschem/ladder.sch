v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {comparator references: ladder of 14 equal rppd segments between two end resistors of 1.75 segments, 1.7 uA from 0.6 V, and the decoupled mid-rail level with the bias of the latch-node leaks} -2100 -1000 0 0 0.35 0.35 {}
C {ipin.sym} -2100 -900 0 0 {name=p1 lab=vrefp}
C {ipin.sym} -2100 -860 0 0 {name=p2 lab=vrefn}
C {opin.sym} -2100 -820 0 0 {name=p3 lab=t1}
C {opin.sym} -2100 -780 0 0 {name=p4 lab=t3}
C {opin.sym} -2100 -740 0 0 {name=p5 lab=t5}
C {opin.sym} -2100 -700 0 0 {name=p6 lab=t7}
C {opin.sym} -2100 -660 0 0 {name=p7 lab=t9}
C {opin.sym} -2100 -620 0 0 {name=p8 lab=t11}
C {opin.sym} -2100 -580 0 0 {name=p9 lab=t13}
C {opin.sym} -2100 -540 0 0 {name=p10 lab=vmid}
C {opin.sym} -2100 -500 0 0 {name=p11 lab=vleakn}
C {opin.sym} -2100 -380 0 0 {name=p14 lab=vleakp}
C {iopin.sym} -2100 -460 0 0 {name=p12 lab=vdd}
C {iopin.sym} -2100 -420 0 0 {name=p13 lab=vss}
C {sg13g2_pr/rppd.sym} -900 -900 0 0 {name=RE1 w=1e-6 l=135e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -930 0 0 {name=l10 lab=n0}
C {lab_pin.sym} -900 -870 0 0 {name=l11 lab=vrefn}
T {end resistor, 1 x 135 um (35.2 kOhm), 1.75 segments with contacts, so the thresholds are 0.8 of the bare string} -820.0 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -780 0 0 {name=R1 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -810 0 0 {name=l12 lab=t1}
C {lab_pin.sym} -900 -750 0 0 {name=l13 lab=n0}
T {segment, 1 x 77 um (20.1 kOhm); 1 um width for matching} -820.0 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -660 0 0 {name=R2 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -690 0 0 {name=l14 lab=n2}
C {lab_pin.sym} -900 -630 0 0 {name=l15 lab=t1}
T {segment, as R1} -820.0 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -540 0 0 {name=R3 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -570 0 0 {name=l16 lab=t3}
C {lab_pin.sym} -900 -510 0 0 {name=l17 lab=n2}
T {segment, as R1} -820.0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -420 0 0 {name=R4 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -450 0 0 {name=l18 lab=n4}
C {lab_pin.sym} -900 -390 0 0 {name=l19 lab=t3}
T {segment, as R1} -820.0 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -300 0 0 {name=R5 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -330 0 0 {name=l20 lab=t5}
C {lab_pin.sym} -900 -270 0 0 {name=l21 lab=n4}
T {segment, as R1} -820.0 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -180 0 0 {name=R6 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -210 0 0 {name=l22 lab=n6}
C {lab_pin.sym} -900 -150 0 0 {name=l23 lab=t5}
T {segment, as R1} -820.0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -60 0 0 {name=R7 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -90 0 0 {name=l24 lab=t7}
C {lab_pin.sym} -900 -30 0 0 {name=l25 lab=n6}
T {segment, as R1} -820.0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -780 0 0 {name=R8 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -810 0 0 {name=l26 lab=n8}
C {lab_pin.sym} 600 -750 0 0 {name=l27 lab=t7}
T {segment, as R1} 680.0 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -660 0 0 {name=R9 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -690 0 0 {name=l28 lab=t9}
C {lab_pin.sym} 600 -630 0 0 {name=l29 lab=n8}
T {segment, as R1} 680.0 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -540 0 0 {name=R10 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -570 0 0 {name=l30 lab=n10}
C {lab_pin.sym} 600 -510 0 0 {name=l31 lab=t9}
T {segment, as R1} 680.0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -420 0 0 {name=R11 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -450 0 0 {name=l32 lab=t11}
C {lab_pin.sym} 600 -390 0 0 {name=l33 lab=n10}
T {segment, as R1} 680.0 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R12 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l34 lab=n12}
C {lab_pin.sym} 600 -270 0 0 {name=l35 lab=t11}
T {segment, as R1} 680.0 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -180 0 0 {name=R13 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -210 0 0 {name=l36 lab=t13}
C {lab_pin.sym} 600 -150 0 0 {name=l37 lab=n12}
T {segment, as R1} 680.0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -60 0 0 {name=R14 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -90 0 0 {name=l38 lab=n14}
C {lab_pin.sym} 600 -30 0 0 {name=l39 lab=t13}
T {segment, as R1} 680.0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -900 0 0 {name=RE2 w=1e-6 l=135e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -930 0 0 {name=l40 lab=vrefp}
C {lab_pin.sym} 2100 -870 0 0 {name=l41 lab=n14}
T {end resistor, as RE1} 2180.0 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -780 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -810 0 0 {name=l42 lab=t1}
C {lab_pin.sym} 3600 -750 0 0 {name=l43 lab=vss}
T {2 pF, 36.5 um square: holds the tap while two plates connect to it, so the charge they draw in one lt phase moves it by a few mV and does not depend on the decisions} 3680.0 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -630 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -660 0 0 {name=l44 lab=t3}
C {lab_pin.sym} 3600 -600 0 0 {name=l45 lab=vss}
T {tap decoupling, as C1} 3680.0 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -480 0 0 {name=C5 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -510 0 0 {name=l46 lab=t5}
C {lab_pin.sym} 3600 -450 0 0 {name=l47 lab=vss}
T {tap decoupling, as C1} 3680.0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -330 0 0 {name=C7 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -360 0 0 {name=l48 lab=t7}
C {lab_pin.sym} 3600 -300 0 0 {name=l49 lab=vss}
T {tap decoupling, as C1} 3680.0 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -180 0 0 {name=C9 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -210 0 0 {name=l50 lab=t9}
C {lab_pin.sym} 3600 -150 0 0 {name=l51 lab=vss}
T {tap decoupling, as C1} 3680.0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -30 0 0 {name=C11 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -60 0 0 {name=l52 lab=t11}
C {lab_pin.sym} 3600 0 0 0 {name=l53 lab=vss}
T {tap decoupling, as C1} 3680.0 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 120 0 0 {name=C13 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 90 0 0 {name=l54 lab=t13}
C {lab_pin.sym} 3600 150 0 0 {name=l55 lab=vss}
T {tap decoupling, as C1} 3680.0 100 0 0 0.2 0.2 {}
T {mid-rail level and leak bias} 5100 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 5100 -900 0 0 {name=RMT w=0.5e-6 l=483e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5100 -930 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 5100 -870 0 0 {name=l61 lab=vleakn}
T {upper resistor, 0.5 x 483 um (1.43 MOhm); rhigh keeps the 0.4 uA branch short} 5180.0 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 -750 0 0 {name=MD l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=0 ad=0 ps=0 pd=0 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5120 -780 0 1 {name=l64 lab=vleakn}
C {lab_pin.sym} 5080 -750 0 0 {name=l65 lab=vleakn}
C {lab_pin.sym} 5120 -720 0 1 {name=l66 lab=vmid}
C {lab_pin.sym} 5120 -750 0 1 {name=l67 lab=vss}
T {nmos replica carrying the branch current: 40 / 0.5 um in four fingers, whose junctions the model sizes, stays in weak inversion, so each 0.15 / 2 um leak half in the comparators, biased from it, carries a few nA at every corner} 5180.0 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -600 0 0 {name=MDP l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=0 ad=0 ps=0 pd=0 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5120 -630 0 1 {name=l80 lab=vleakp}
C {lab_pin.sym} 5080 -600 0 0 {name=l81 lab=vleakp}
C {lab_pin.sym} 5120 -570 0 1 {name=l82 lab=vmid}
C {lab_pin.sym} 5120 -600 0 1 {name=l83 lab=vmid}
T {pmos replica in the same branch, its body on its source as in each leak half; with both replica drops in the branch, vmid moves less than 50 mV over the corners} 5180.0 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5100 -450 0 0 {name=RMB w=0.5e-6 l=162e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5100 -480 0 0 {name=l70 lab=vleakp}
C {lab_pin.sym} 5100 -420 0 0 {name=l71 lab=vss}
T {lower resistor, 0.5 x 162 um (0.48 MOhm): puts vmid near the level that x and y bring back after each decision, so it supplies little charge} 5180.0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5100 -300 0 0 {name=CM model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5100 -330 0 0 {name=l72 lab=vmid}
C {lab_pin.sym} 5100 -270 0 0 {name=l73 lab=vss}
T {2 pF: takes the charge of the 28 reset nodes at each lr with a few mV of step} 5180.0 -320 0 0 0.2 0.2 {}
