v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {constant-gm generator: gm of the unit nmos tracks 1/R, so opamp GBW follows the rppd corner} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -340 0 0 {name=p2 lab=vss}
C {opin.sym} -600 -280 0 0 {name=p3 lab=ibias1}
C {opin.sym} -600 -220 0 0 {name=p4 lab=ibias2}
C {opin.sym} -600 -160 0 0 {name=p5 lab=ibias3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {lab_pin.sym} 20 -330 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l7 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -270 0 1 {name=l8 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 -300 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {4 units of 2u/4u, 1 uA branch; long L keeps VSG low at slow cold} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP2 l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {lab_pin.sym} 320 -330 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l11 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -270 0 1 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -300 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {diode of the pmos mirror, matched to MP1} 360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {unit nmos, weak inversion at 1 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=8u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.7u pd=18.7u}
C {lab_pin.sym} 320 -30 0 1 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 0 0 0 {name=l19 sig_type=std_logic lab=ng}
C {lab_pin.sym} 320 30 0 1 {name=l20 sig_type=std_logic lab=ns}
C {lab_pin.sym} 320 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {K = 8 units: 1.3 VT ln 8 across R} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 150 0 0 {name=R1 w=1e-6 l=230e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 120 0 0 {name=l22 sig_type=std_logic lab=ns}
C {lab_pin.sym} 320 180 0 0 {name=l23 sig_type=std_logic lab=r1}
T {half of R = 2 x 60k, sets 1 uA at 27 C} 380 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 250 0 0 {name=R2 w=1e-6 l=230e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 220 0 0 {name=l24 sig_type=std_logic lab=r1}
C {lab_pin.sym} 320 280 0 0 {name=l25 sig_type=std_logic lab=vss}
T {rppd so that gm tracks the loop resistors} 380 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MS1 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 -330 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -270 0 1 {name=l28 sig_type=std_logic lab=su}
C {lab_pin.sym} 620 -300 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {weak pull-up, about 0.1 uA at typical} 660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 -30 0 1 {name=l30 sig_type=std_logic lab=su}
C {lab_pin.sym} 580 0 0 0 {name=l31 sig_type=std_logic lab=ng}
C {lab_pin.sym} 620 30 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l33 sig_type=std_logic lab=vss}
T {pulls su down once ng is up} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -180 0 1 {name=l34 sig_type=std_logic lab=pg}
C {lab_pin.sym} 880 -150 0 0 {name=l35 sig_type=std_logic lab=su}
C {lab_pin.sym} 920 -120 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -150 0 1 {name=l37 sig_type=std_logic lab=vss}
T {pulls pg low while the core is off} 960 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP3 l=4u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.7u pd=18.7u}
C {lab_pin.sym} 1220 -330 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l39 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 -270 0 1 {name=l40 sig_type=std_logic lab=ibias1}
C {lab_pin.sym} 1220 -300 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {7 units, 1.75 uA for ota_p in INT1} 1260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MP4 l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {lab_pin.sym} 1520 -330 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1520 -270 0 1 {name=l44 sig_type=std_logic lab=ibias2}
C {lab_pin.sym} 1520 -300 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {4 units, 1.0 uA for ota_n in INT2} 1560 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MP5 l=4u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.7u pd=18.7u}
C {lab_pin.sym} 1820 -330 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -300 0 0 {name=l47 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1820 -270 0 1 {name=l48 sig_type=std_logic lab=ibias3}
C {lab_pin.sym} 1820 -300 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {7 units, 1.75 uA for ota_n in SUM} 1860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 30 0 0 {name=l51 sig_type=std_logic lab=pg}
T {decouples pg from supply steps on the long bias lines} 1160 -20 0 0 0.2 0.2 {}
