v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {two-stage Miller opamp, nmos input: the first stage loads are fixed, its common mode is held by trimming the tail (cm1s to cm1c)} -700 -800 0 0 0.3 0.3 {}
T {class AB output: M8 is driven by its own side, M7 by the other side through M6 and M4; M8 carries more than M7 and MCM sinks the rest} -700 -760 0 0 0.3 0.3 {}
T {RZ is well above 1/gm of the output stage: its left half-plane zero cancels the pole that Cx puts on the summing node} -700 -720 0 0 0.3 0.3 {}
T {the output common mode is sensed on RCM and held by a symmetrical ota on MCM (cm2s to cm2c), Miller-compensated by CM2P and CM2M} -700 -680 0 0 0.3 0.3 {}
C {ipin.sym} -700 -600 0 1 {name=p1 lab=inp}
C {ipin.sym} -700 -560 0 1 {name=p2 lab=inm}
C {opin.sym} -700 -520 0 0 {name=p3 lab=outp}
C {opin.sym} -700 -480 0 0 {name=p4 lab=outm}
C {opin.sym} -700 -440 0 0 {name=p5 lab=cm1s}
C {ipin.sym} -700 -400 0 1 {name=p6 lab=cm1c}
C {opin.sym} -700 -360 0 0 {name=p7 lab=cm2s}
C {ipin.sym} -700 -320 0 1 {name=p8 lab=cm2c}
C {ipin.sym} -700 -280 0 1 {name=p9 lab=vcmo}
C {iopin.sym} -700 -240 0 1 {name=p10 lab=ibias}
C {iopin.sym} -700 -200 0 1 {name=p11 lab=vdd}
C {iopin.sym} -700 -160 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {takes ibias (1 uA in the second integrator, 1.75 uA in the summer)} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MB2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 -30 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1380 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {feeds the pmos bias diode} 1460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MB3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 190 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pmos bias diode} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 220 0 0 {name=MT l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=2.88p ad=2.88p ps=17.44u pd=17.44u}
C {lab_pin.sym} 1420 190 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 220 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 250 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 220 0 1 {name=l16 sig_type=std_logic lab=vss}
T {fixed tail, 3 units; the loads take more, so MTC always conducts} 1460 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MTC l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 410 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 440 0 0 {name=l18 sig_type=std_logic lab=cm1c}
C {lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l20 sig_type=std_logic lab=vss}
T {controlled tail, about 30% of it} 60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 0 0 {name=M1P l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 1420 410 0 1 {name=l21 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1380 440 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1420 470 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 440 0 1 {name=l24 sig_type=std_logic lab=vss}
T {long L for output resistance and low threshold: vdd/2 input fits at 1.08 V cold} 1460 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M1M l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=o1m}
C {lab_pin.sym} -20 660 0 0 {name=l26 sig_type=std_logic lab=inm}
C {lab_pin.sym} 20 690 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 660 0 1 {name=l28 sig_type=std_logic lab=vss}
T {as M1P} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=MBR l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 630 0 1 {name=l29 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1380 660 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 690 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 660 0 1 {name=l32 sig_type=std_logic lab=vss}
T {feeds the load replica} 1460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MR l=10u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 850 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 910 0 1 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 880 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {replica of the loads, 1/4.5 of one side} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 880 0 0 {name=M3P l=10u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=9.54p ad=6.84p ps=56.12u pd=37.52u}
C {lab_pin.sym} 1420 850 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 880 0 0 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 910 0 1 {name=l39 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1420 880 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {fixed load, weak inversion for a low saturation voltage} 1460 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M3M l=10u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=9.54p ad=6.84p ps=56.12u pd=37.52u}
C {lab_pin.sym} 20 1070 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l42 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 1130 0 1 {name=l43 sig_type=std_logic lab=o1m}
C {lab_pin.sym} 20 1100 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {as M3P} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MS1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 1070 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1100 0 0 {name=l46 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1420 1130 0 1 {name=l47 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1420 1100 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {one finger of M8: senses the first stage common mode} 1460 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MS1M l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1290 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l50 sig_type=std_logic lab=o1m}
C {lab_pin.sym} 20 1350 0 1 {name=l51 sig_type=std_logic lab=sc}
C {lab_pin.sym} 20 1320 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {as MS1P} 60 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1320 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 1290 0 1 {name=l53 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1380 1320 0 0 {name=l54 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1420 1350 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1320 0 1 {name=l56 sig_type=std_logic lab=vss}
T {sums the two sense currents} 1460 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1510 0 1 {name=l57 sig_type=std_logic lab=cm1s}
C {lab_pin.sym} -20 1540 0 0 {name=l58 sig_type=std_logic lab=sc}
C {lab_pin.sym} 20 1570 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l60 sig_type=std_logic lab=vss}
T {half of the sum, so the loop gain stays modest} 60 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1540 0 0 {name=MREF l=4u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.782p ad=0.782p ps=5.28u pd=5.28u}
C {lab_pin.sym} 1420 1510 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1540 0 0 {name=l62 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 1570 0 1 {name=l63 sig_type=std_logic lab=cm1s}
C {lab_pin.sym} 1420 1540 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {reference current; it sets the sense current and so M8's} 1460 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MP l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1730 0 1 {name=l65 sig_type=std_logic lab=cm1s}
C {lab_pin.sym} -20 1760 0 0 {name=l66 sig_type=std_logic lab=cm1s}
C {lab_pin.sym} 20 1790 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l68 sig_type=std_logic lab=vss}
T {takes the difference; low impedance keeps the cm1 pole high} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1760 0 0 {name=M8P l=0.3u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=1.82p ad=1.52p ps=13.64u pd=11.04u}
C {lab_pin.sym} 1420 1730 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1760 0 0 {name=l70 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1420 1790 0 1 {name=l71 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 1760 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {8 sense units: gm for the comparator load; short L for a low VDSAT at the peak swing} 1460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=M6M l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1950 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1980 0 0 {name=l74 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 20 2010 0 1 {name=l75 sig_type=std_logic lab=ngm}
C {lab_pin.sym} 20 1980 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {one sense unit driving the lower device of the other output} 60 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1980 0 0 {name=M4M l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 1950 0 1 {name=l77 sig_type=std_logic lab=ngm}
C {lab_pin.sym} 1380 1980 0 0 {name=l78 sig_type=std_logic lab=ngm}
C {lab_pin.sym} 1420 2010 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1980 0 1 {name=l80 sig_type=std_logic lab=vss}
T {diode of the class AB mirror} 1460 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M7M l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {lab_pin.sym} 20 2170 0 1 {name=l81 sig_type=std_logic lab=outm}
C {lab_pin.sym} -20 2200 0 0 {name=l82 sig_type=std_logic lab=ngm}
C {lab_pin.sym} 20 2230 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {3 x M4: lower output device, less current than M8 for a positive common-mode conductance} 60 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2200 0 0 {name=MCMP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 2170 0 1 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1380 2200 0 0 {name=l86 sig_type=std_logic lab=cm2c}
C {lab_pin.sym} 1420 2230 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {sinks what M8 gives beyond M7} 1460 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2420 0 0 {name=RZP w=1e-6 l=270e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2390 0 1 {name=l89 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 0 2450 0 1 {name=l90 sig_type=std_logic lab=zp}
T {70 kOhm: with CC a zero near 4.4 MHz on the summing node's pole, tracking it across the RC corners} 60 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2420 0 0 {name=CCP model=cap_cmim w=18.5e-6 l=18.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2390 0 1 {name=l91 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1400 2450 0 1 {name=l92 sig_type=std_logic lab=outp}
T {0.52 pF Miller capacitor: the summer crosses near 5 MHz at slow, so the Cx step settles within T/2} 1460 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2640 0 0 {name=RCMP w=0.5e-6 l=368e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2610 0 1 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 2670 0 1 {name=l94 sig_type=std_logic lab=vcs}
T {1 MOhm common-mode sense} 60 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2640 0 0 {name=CCMP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2610 0 1 {name=l95 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1400 2670 0 1 {name=l96 sig_type=std_logic lab=vcs}
T {bypass of the sense resistor} 1460 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=M8M l=0.3u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=1.82p ad=1.52p ps=13.64u pd=11.04u}
C {lab_pin.sym} 20 2830 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2860 0 0 {name=l98 sig_type=std_logic lab=o1m}
C {lab_pin.sym} 20 2890 0 1 {name=l99 sig_type=std_logic lab=outm}
C {lab_pin.sym} 20 2860 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {8 sense units: gm for the comparator load; short L for a low VDSAT at the peak swing} 60 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2860 0 0 {name=M6P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 2830 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 2860 0 0 {name=l102 sig_type=std_logic lab=o1m}
C {lab_pin.sym} 1420 2890 0 1 {name=l103 sig_type=std_logic lab=ngp}
C {lab_pin.sym} 1420 2860 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {one sense unit driving the lower device of the other output} 1460 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3080 0 0 {name=M4P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 3050 0 1 {name=l105 sig_type=std_logic lab=ngp}
C {lab_pin.sym} -20 3080 0 0 {name=l106 sig_type=std_logic lab=ngp}
C {lab_pin.sym} 20 3110 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3080 0 1 {name=l108 sig_type=std_logic lab=vss}
T {diode of the class AB mirror} 60 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3080 0 0 {name=M7P l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {lab_pin.sym} 1420 3050 0 1 {name=l109 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1380 3080 0 0 {name=l110 sig_type=std_logic lab=ngp}
C {lab_pin.sym} 1420 3110 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 3080 0 1 {name=l112 sig_type=std_logic lab=vss}
T {3 x M4: lower output device, less current than M8 for a positive common-mode conductance} 1460 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MCMM l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 3270 0 1 {name=l113 sig_type=std_logic lab=outm}
C {lab_pin.sym} -20 3300 0 0 {name=l114 sig_type=std_logic lab=cm2c}
C {lab_pin.sym} 20 3330 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3300 0 1 {name=l116 sig_type=std_logic lab=vss}
T {sinks what M8 gives beyond M7} 60 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 3300 0 0 {name=RZM w=1e-6 l=270e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3270 0 1 {name=l117 sig_type=std_logic lab=o1m}
C {lab_pin.sym} 1400 3330 0 1 {name=l118 sig_type=std_logic lab=zm}
T {70 kOhm: with CC a zero near 4.4 MHz on the summing node's pole, tracking it across the RC corners} 1460 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3520 0 0 {name=CCM model=cap_cmim w=18.5e-6 l=18.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3490 0 1 {name=l119 sig_type=std_logic lab=zm}
C {lab_pin.sym} 0 3550 0 1 {name=l120 sig_type=std_logic lab=outm}
T {0.52 pF Miller capacitor: the summer crosses near 5 MHz at slow, so the Cx step settles within T/2} 60 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 3520 0 0 {name=RCMM w=0.5e-6 l=368e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3490 0 1 {name=l121 sig_type=std_logic lab=outm}
C {lab_pin.sym} 1400 3550 0 1 {name=l122 sig_type=std_logic lab=vcs}
T {1 MOhm common-mode sense} 1460 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3740 0 0 {name=CCMM model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3710 0 1 {name=l123 sig_type=std_logic lab=outm}
C {lab_pin.sym} 0 3770 0 1 {name=l124 sig_type=std_logic lab=vcs}
T {bypass of the sense resistor} 60 3720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3740 0 0 {name=MC1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 3710 0 1 {name=l125 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1380 3740 0 0 {name=l126 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1420 3770 0 1 {name=l127 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1420 3740 0 1 {name=l128 sig_type=std_logic lab=vss}
T {cm2 ota pair} 1460 3720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3960 0 0 {name=MC2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 3930 0 1 {name=l129 sig_type=std_logic lab=c2}
C {lab_pin.sym} -20 3960 0 0 {name=l130 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 20 3990 0 1 {name=l131 sig_type=std_logic lab=ct}
C {lab_pin.sym} 20 3960 0 1 {name=l132 sig_type=std_logic lab=vss}
T {compares with vcmo} 60 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3960 0 0 {name=MCT l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1420 3930 0 1 {name=l133 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1380 3960 0 0 {name=l134 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 3990 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 3960 0 1 {name=l136 sig_type=std_logic lab=vss}
T {tail of the cm2 ota} 1460 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4180 0 0 {name=MC3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 4150 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 4180 0 0 {name=l138 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 4210 0 1 {name=l139 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 4180 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {load of the sense side} 60 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4180 0 0 {name=MC4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 4150 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 4180 0 0 {name=l142 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1420 4210 0 1 {name=l143 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1420 4180 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {load of the reference side} 1460 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=MC5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 4370 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 4400 0 0 {name=l146 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 4430 0 1 {name=l147 sig_type=std_logic lab=cm2s}
C {lab_pin.sym} 20 4400 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {symmetrical ota: its output swings close to either rail whatever vcmo is} 60 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4400 0 0 {name=MC6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 4370 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 4400 0 0 {name=l150 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1420 4430 0 1 {name=l151 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1420 4400 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {turns the reference side} 1460 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4620 0 0 {name=MC7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 4590 0 1 {name=l153 sig_type=std_logic lab=c3}
C {lab_pin.sym} -20 4620 0 0 {name=l154 sig_type=std_logic lab=c3}
C {lab_pin.sym} 20 4650 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4620 0 1 {name=l156 sig_type=std_logic lab=vss}
T {turns the reference side} 60 4600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4620 0 0 {name=MC8 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 4590 0 1 {name=l157 sig_type=std_logic lab=cm2s}
C {lab_pin.sym} 1380 4620 0 0 {name=l158 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1420 4650 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 4620 0 1 {name=l160 sig_type=std_logic lab=vss}
T {pulls the output down} 1460 4600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4840 0 0 {name=CM2P model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4810 0 1 {name=l161 sig_type=std_logic lab=cm2c}
C {lab_pin.sym} 0 4870 0 1 {name=l162 sig_type=std_logic lab=outp}
T {0.4 pF Miller capacitor of the cm2 loop; cancels for differential signals} 60 4820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 4840 0 0 {name=CM2M model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 4810 0 1 {name=l163 sig_type=std_logic lab=cm2c}
C {lab_pin.sym} 1400 4870 0 1 {name=l164 sig_type=std_logic lab=outm}
T {as CM2P} 1460 4820 0 0 0.2 0.2 {}
