v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=sel}
C {iopin.sym} -600 -340 0 0 {name=p2 lab=vrefp}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=vrefn}
C {opin.sym} -600 -220 0 0 {name=p4 lab=outp}
C {opin.sym} -600 -160 0 0 {name=p5 lab=outm}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p7 lab=vss}
T {the output stages are inverters supplied from the references, so each far end sits on exactly one reference} -400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 -330 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l9 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 -270 0 1 {name=l10 sig_type=std_logic lab=selb}
C {lab_pin.sym} 20 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {minimum inverter, the bridge drives it} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -130 0 1 {name=l12 sig_type=std_logic lab=selb}
C {lab_pin.sym} -20 -100 0 0 {name=l13 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 -70 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l15 sig_type=std_logic lab=vss}
T {minimum inverter} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 320 -330 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l17 sig_type=std_logic lab=selb}
C {lab_pin.sym} 320 -270 0 1 {name=l18 sig_type=std_logic lab=seld}
C {lab_pin.sym} 320 -300 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {restores sel for the m side} 360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 -130 0 1 {name=l20 sig_type=std_logic lab=seld}
C {lab_pin.sym} 280 -100 0 0 {name=l21 sig_type=std_logic lab=selb}
C {lab_pin.sym} 320 -70 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
T {minimum inverter} 360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MP3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {lab_pin.sym} 720 -330 0 1 {name=l24 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 680 -300 0 0 {name=l25 sig_type=std_logic lab=selb}
C {lab_pin.sym} 720 -270 0 1 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 -300 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {passes 0.7 V with only VSG = 0.7 V, so wide: under 1% of Ru at slow cold} 760 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 -130 0 1 {name=l28 sig_type=std_logic lab=outp}
C {lab_pin.sym} 680 -100 0 0 {name=l29 sig_type=std_logic lab=selb}
C {lab_pin.sym} 720 -70 0 1 {name=l30 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 720 -100 0 1 {name=l31 sig_type=std_logic lab=vss}
T {passes 0.1 V with VGS near vdd} 760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MP4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {lab_pin.sym} 1120 -330 0 1 {name=l32 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1080 -300 0 0 {name=l33 sig_type=std_logic lab=seld}
C {lab_pin.sym} 1120 -270 0 1 {name=l34 sig_type=std_logic lab=outm}
C {lab_pin.sym} 1120 -300 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {as MP3} 1160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1120 -130 0 1 {name=l36 sig_type=std_logic lab=outm}
C {lab_pin.sym} 1080 -100 0 0 {name=l37 sig_type=std_logic lab=seld}
C {lab_pin.sym} 1120 -70 0 1 {name=l38 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1120 -100 0 1 {name=l39 sig_type=std_logic lab=vss}
T {as MN3} 1160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=l40 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1400 -170 0 0 {name=l41 sig_type=std_logic lab=vss}
T {wire to the resistor far end} 1460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l42 sig_type=std_logic lab=outm}
C {lab_pin.sym} 1600 -170 0 0 {name=l43 sig_type=std_logic lab=vss}
T {wire to the resistor far end} 1660 -220 0 0 0.2 0.2 {}
