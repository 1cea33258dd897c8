v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {comparator phases from the rising edge of clk: four RC delays, each reset while clk is low, and interlocks that order the edges} -1400 -1300 0 0 0.35 0.35 {}
C {ipin.sym} -1400 -1200 0 0 {name=p1 lab=clk}
C {opin.sym} -1400 -1160 0 0 {name=p2 lab=lc}
C {opin.sym} -1400 -1120 0 0 {name=p3 lab=lcb}
C {opin.sym} -1400 -1080 0 0 {name=p4 lab=lt}
C {opin.sym} -1400 -1040 0 0 {name=p5 lab=ltb}
C {opin.sym} -1400 -1000 0 0 {name=p6 lab=l}
C {opin.sym} -1400 -960 0 0 {name=p7 lab=lb}
C {opin.sym} -1400 -920 0 0 {name=p8 lab=ld}
C {opin.sym} -1400 -880 0 0 {name=p9 lab=ldb}
C {opin.sym} -1400 -840 0 0 {name=p10 lab=lr}
C {opin.sym} -1400 -800 0 0 {name=p11 lab=lrb}
C {opin.sym} -1400 -760 0 0 {name=p12 lab=clkout}
C {iopin.sym} -1400 -720 0 0 {name=p13 lab=vdd}
C {iopin.sym} -1400 -680 0 0 {name=p14 lab=vss}
T {input} -1000 -1300 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -1000 -1200 0 0 {name=x0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1040 -1200 0 0 {name=l15 lab=clk}
C {lab_pin.sym} -960 -1200 0 1 {name=l16 lab=c0b}
T {clock input; c0b also resets the delays} -920 -1220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -1000 -1100 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1040 -1100 0 0 {name=l17 lab=c0b}
C {lab_pin.sym} -960 -1100 0 1 {name=l18 lab=c0}
T {c0 starts every delay; its rise is the sample} -920 -1120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -1000 -1000 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1040 -1000 0 0 {name=l19 lab=c0}
C {lab_pin.sym} -960 -1000 0 1 {name=l20 lab=clkout}
T {clock for the logic's bridge} -920 -1020 0 0 0.2 0.2 {}
T {delay B, about 19 ns: ld rises once the latch has resolved} -1000 -850 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -1000 -750 0 0 {name=RB w=0.5e-6 l=331e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 -780 0 0 {name=l21 lab=c0}
C {lab_pin.sym} -1000 -720 0 0 {name=l22 lab=nb}
T {0.5 um wide rppd; with the 101 fF capacitor it sets the delay, which moves about 20% over the corners, 331 um} -920 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1000 -600 0 0 {name=CB model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -630 0 0 {name=l23 lab=nb}
C {lab_pin.sym} -1000 -570 0 0 {name=l24 lab=vss}
T {101 fF, 8.2 um square} -920 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -450 0 0 {name=MZB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -980 -480 0 1 {name=l25 lab=nb}
C {lab_pin.sym} -1020 -450 0 0 {name=l26 lab=c0b}
C {lab_pin.sym} -980 -420 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -980 -450 0 1 {name=l28 lab=vss}
T {resets the delay node while clk is low, so every delay starts from the same level} -920 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -300 0 0 {name=MBP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -980 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -1020 -300 0 0 {name=l30 lab=nb}
C {lab_pin.sym} -980 -270 0 1 {name=l31 lab=mb}
C {lab_pin.sym} -980 -300 0 1 {name=l32 lab=vdd}
T {0.5 um long receiver: its slow input ramp draws little crowbar current} -920 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -200 0 0 {name=MBN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -980 -230 0 1 {name=l33 lab=mb}
C {lab_pin.sym} -1020 -200 0 0 {name=l34 lab=nb}
C {lab_pin.sym} -980 -170 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -980 -200 0 1 {name=l36 lab=vss}
T {mb falls at delay B} -920 -220 0 0 0.2 0.2 {}
T {delay C, about 56 ns more: ld falls} -300 -850 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -300 -750 0 0 {name=RC w=0.5e-6 l=664e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -780 0 0 {name=l37 lab=mb}
C {lab_pin.sym} -300 -720 0 0 {name=l38 lab=nc}
T {0.5 um wide rppd; with the 101 fF capacitor it sets the delay, which moves about 20% over the corners, 664 um; it discharges toward mb} -220 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -600 0 0 {name=CC model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -630 0 0 {name=l39 lab=nc}
C {lab_pin.sym} -300 -570 0 0 {name=l40 lab=vss}
T {101 fF, 8.2 um square} -220 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -450 0 0 {name=MZC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -480 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -320 -450 0 0 {name=l42 lab=c0}
C {lab_pin.sym} -280 -420 0 1 {name=l43 lab=nc}
C {lab_pin.sym} -280 -450 0 1 {name=l44 lab=vdd}
T {holds nc high while clk is low} -220 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MCP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -330 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -320 -300 0 0 {name=l46 lab=nc}
C {lab_pin.sym} -280 -270 0 1 {name=l47 lab=dc}
C {lab_pin.sym} -280 -300 0 1 {name=l48 lab=vdd}
T {0.5 um long receiver: its slow input ramp draws little crowbar current} -220 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=MCN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -230 0 1 {name=l49 lab=dc}
C {lab_pin.sym} -320 -200 0 0 {name=l50 lab=nc}
C {lab_pin.sym} -280 -170 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -280 -200 0 1 {name=l52 lab=vss}
T {dc rises at delay C} -220 -220 0 0 0.2 0.2 {}
T {delay D, about 6 ns more: l falls, then lt and lr rise} 400 -850 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 -750 0 0 {name=RD w=0.5e-6 l=85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -780 0 0 {name=l53 lab=dc}
C {lab_pin.sym} 400 -720 0 0 {name=l54 lab=nd}
T {0.5 um wide rppd; with the 101 fF capacitor it sets the delay, which moves about 20% over the corners, 85 um} 480 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=CD model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -630 0 0 {name=l55 lab=nd}
C {lab_pin.sym} 400 -570 0 0 {name=l56 lab=vss}
T {101 fF, 8.2 um square} 480 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -450 0 0 {name=MZD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -480 0 1 {name=l57 lab=nd}
C {lab_pin.sym} 380 -450 0 0 {name=l58 lab=c0b}
C {lab_pin.sym} 420 -420 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 420 -450 0 1 {name=l60 lab=vss}
T {resets the delay node while clk is low, so every delay starts from the same level} 480 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MDP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -330 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l62 lab=nd}
C {lab_pin.sym} 420 -270 0 1 {name=l63 lab=md}
C {lab_pin.sym} 420 -300 0 1 {name=l64 lab=vdd}
T {0.5 um long receiver: its slow input ramp draws little crowbar current} 480 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MDN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -230 0 1 {name=l65 lab=md}
C {lab_pin.sym} 380 -200 0 0 {name=l66 lab=nd}
C {lab_pin.sym} 420 -170 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l68 lab=vss}
T {md falls at delay D} 480 -220 0 0 0.2 0.2 {}
T {delay E, about 16 ns more: lr falls, then lt, then lc rises} 1100 -850 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1100 -750 0 0 {name=RE w=0.5e-6 l=285e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -780 0 0 {name=l69 lab=md}
C {lab_pin.sym} 1100 -720 0 0 {name=l70 lab=ne}
T {0.5 um wide rppd; with the 101 fF capacitor it sets the delay, which moves about 20% over the corners, 285 um; it discharges toward md} 1180 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -600 0 0 {name=CE model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -630 0 0 {name=l71 lab=ne}
C {lab_pin.sym} 1100 -570 0 0 {name=l72 lab=vss}
T {101 fF, 8.2 um square} 1180 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -450 0 0 {name=MZE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -480 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1080 -450 0 0 {name=l74 lab=c0}
C {lab_pin.sym} 1120 -420 0 1 {name=l75 lab=ne}
C {lab_pin.sym} 1120 -450 0 1 {name=l76 lab=vdd}
T {holds ne high while clk is low} 1180 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MEP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -330 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1080 -300 0 0 {name=l78 lab=ne}
C {lab_pin.sym} 1120 -270 0 1 {name=l79 lab=de}
C {lab_pin.sym} 1120 -300 0 1 {name=l80 lab=vdd}
T {0.5 um long receiver: its slow input ramp draws little crowbar current} 1180 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MEN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -230 0 1 {name=l81 lab=de}
C {lab_pin.sym} 1080 -200 0 0 {name=l82 lab=ne}
C {lab_pin.sym} 1120 -170 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1120 -200 0 1 {name=l84 lab=vss}
T {de rises at delay E} 1180 -220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 -50 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 -50 0 0 {name=l85 lab=de}
C {lab_pin.sym} 1140 -50 0 1 {name=l86 lab=me}
T {me falls at delay E} 1180 -70 0 0 0.2 0.2 {}
T {phases; each gate also takes c0b, so no phase can pulse while the delays reset} -1000 100 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} -1000 200 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1060 180 0 0 {name=l87 lab=c0b}
C {lab_pin.sym} -1060 220 0 0 {name=l88 lab=z2}
C {lab_pin.sym} -940 200 0 1 {name=l89 lab=lcb}
T {plates leave y at the clock edge and return once lt is low} -920 180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -1000 350 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1040 350 0 0 {name=l90 lab=lcb}
C {lab_pin.sym} -960 350 0 1 {name=l91 lab=lc}
T {lc} -920 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} -1000 500 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1060 460 0 0 {name=l92 lab=c0}
C {lab_pin.sym} -1060 500 0 0 {name=l93 lab=lcb}
C {lab_pin.sym} -1060 540 0 0 {name=l94 lab=md}
C {lab_pin.sym} -940 500 0 1 {name=l95 lab=lb}
T {latch from the end of lc to delay D} -920 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -1000 650 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1040 650 0 0 {name=l96 lab=lb}
C {lab_pin.sym} -960 650 0 1 {name=l97 lab=l}
T {l} -920 630 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -300 200 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -360 160 0 0 {name=l98 lab=c0b}
C {lab_pin.sym} -360 200 0 0 {name=l99 lab=mb}
C {lab_pin.sym} -360 240 0 0 {name=l100 lab=dc}
C {lab_pin.sym} -240 200 0 1 {name=l101 lab=ld}
T {hold stage transparent from delay B to delay C} -220 180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -300 350 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -340 350 0 0 {name=l102 lab=ld}
C {lab_pin.sym} -260 350 0 1 {name=l103 lab=ldb}
T {ldb} -220 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 400 200 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 140 0 0 {name=l104 lab=c0b}
C {lab_pin.sym} 340 180 0 0 {name=l105 lab=md}
C {lab_pin.sym} 340 220 0 0 {name=l106 lab=z1}
C {lab_pin.sym} 340 260 0 0 {name=l107 lab=l}
C {lab_pin.sym} 460 200 0 1 {name=l108 lab=lt}
T {plates on taps once l is low, until lr has fallen after delay E} 480 180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 350 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 350 0 0 {name=l109 lab=lt}
C {lab_pin.sym} 440 350 0 1 {name=l110 lab=ltb}
T {ltb} 480 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 400 550 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 490 0 0 {name=l111 lab=c0b}
C {lab_pin.sym} 340 530 0 0 {name=l112 lab=md}
C {lab_pin.sym} 340 570 0 0 {name=l113 lab=de}
C {lab_pin.sym} 340 610 0 0 {name=l114 lab=l}
C {lab_pin.sym} 460 550 0 1 {name=l115 lab=lr}
T {reset once l is low, until delay E} 480 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 700 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 700 0 0 {name=l116 lab=lr}
C {lab_pin.sym} 440 700 0 1 {name=l117 lab=lrb}
T {lrb} 480 680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1100 200 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 180 0 0 {name=l118 lab=me}
C {lab_pin.sym} 1040 220 0 0 {name=l119 lab=lr}
C {lab_pin.sym} 1160 200 0 1 {name=l120 lab=z1}
T {z1: delay E passed and lr is low} 1180 180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1100 350 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 330 0 0 {name=l121 lab=me}
C {lab_pin.sym} 1040 370 0 0 {name=l122 lab=lt}
C {lab_pin.sym} 1160 350 0 1 {name=l123 lab=z2}
T {z2: delay E passed and lt is low} 1180 330 0 0 0.2 0.2 {}
