v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {comparator phases from the rising edge of clk: four RC delays, each reset while clk is low, and interlocks that order the edges} -4200 -1300 0 0 0.35 0.35 {}
C {ipin.sym} -4200 -1200 0 0 {name=p1 lab=clk}
C {opin.sym} -4200 -1160 0 0 {name=p2 lab=lc}
C {opin.sym} -4200 -1120 0 0 {name=p3 lab=lcb}
C {opin.sym} -4200 -1080 0 0 {name=p4 lab=lt}
C {opin.sym} -4200 -1040 0 0 {name=p5 lab=ltb}
C {opin.sym} -4200 -1000 0 0 {name=p6 lab=l}
C {opin.sym} -4200 -960 0 0 {name=p7 lab=lb}
C {opin.sym} -4200 -920 0 0 {name=p8 lab=ld}
C {opin.sym} -4200 -880 0 0 {name=p9 lab=ldb}
C {opin.sym} -4200 -840 0 0 {name=p10 lab=lr}
C {opin.sym} -4200 -800 0 0 {name=p11 lab=lm}
C {opin.sym} -4200 -760 0 0 {name=p12 lab=clkout}
C {iopin.sym} -4200 -720 0 0 {name=p13 lab=vdd}
C {iopin.sym} -4200 -680 0 0 {name=p14 lab=vss}
T {input} -3000 -1300 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -3000 -1200 0 0 {name=x0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -3040 -1200 0 0 {name=l15 lab=clk}
C {lab_pin.sym} -2960 -1200 0 1 {name=l16 lab=c0b}
T {clock input; c0b also resets the delays} -2920.0 -1220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -3000 -1100 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -3040 -1100 0 0 {name=l17 lab=c0b}
C {lab_pin.sym} -2960 -1100 0 1 {name=l18 lab=c0}
T {c0 starts every delay; its rise is the sample} -2920.0 -1120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -3000 -1000 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -3040 -1000 0 0 {name=l19 lab=c0}
C {lab_pin.sym} -2960 -1000 0 1 {name=l20 lab=clkout}
T {clock for the logic's bridge} -2920.0 -1020 0 0 0.2 0.2 {}
T {delay B, about 19 ns: ld rises once the latch has resolved} -3000 -850 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -3000 -750 0 0 {name=RB w=0.5e-6 l=331e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -3000 -780 0 0 {name=l21 lab=c0}
C {lab_pin.sym} -3000 -720 0 0 {name=l22 lab=nb}
T {0.5 um wide rppd; with the 101 fF capacitor it sets the delay, which moves about 20% over the corners, 331 um} -2920.0 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -3000 -600 0 0 {name=CB model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -3000 -630 0 0 {name=l23 lab=nb}
C {lab_pin.sym} -3000 -570 0 0 {name=l24 lab=vss}
T {101 fF, 8.2 um square} -2920.0 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3000 -450 0 0 {name=MZB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2980 -480 0 1 {name=l25 lab=nb}
C {lab_pin.sym} -3020 -450 0 0 {name=l26 lab=c0b}
C {lab_pin.sym} -2980 -420 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -2980 -450 0 1 {name=l28 lab=vss}
T {resets the delay node while clk is low, so every delay starts from the same level} -2920.0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -3000 -300 0 0 {name=MBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2980 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -3020 -300 0 0 {name=l30 lab=nb}
C {lab_pin.sym} -2980 -270 0 1 {name=l31 lab=mb}
C {lab_pin.sym} -2980 -300 0 1 {name=l32 lab=vdd}
T {minimum-length receiver: with 0.5 um devices the slow ramp crossed their threshold at 1.08 V, -40 C with so much gain that the transient stopped there; this one costs about 0.1 pC of crowbar charge an edge} -2920.0 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3000 -200 0 0 {name=MBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2980 -230 0 1 {name=l33 lab=mb}
C {lab_pin.sym} -3020 -200 0 0 {name=l34 lab=nb}
C {lab_pin.sym} -2980 -170 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -2980 -200 0 1 {name=l36 lab=vss}
T {mb falls at delay B} -2920.0 -220 0 0 0.2 0.2 {}
T {delay C, about 56 ns more: ld falls} -900 -850 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -900 -750 0 0 {name=RC w=0.5e-6 l=740e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -780 0 0 {name=l37 lab=mb}
C {lab_pin.sym} -900 -720 0 0 {name=l38 lab=nc}
T {0.5 um wide rppd; with the 101 fF capacitor it sets the delay, which moves about 20% over the corners, 740 um; it discharges toward mb} -820.0 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -900 -600 0 0 {name=CC model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -900 -630 0 0 {name=l39 lab=nc}
C {lab_pin.sym} -900 -570 0 0 {name=l40 lab=vss}
T {101 fF, 8.2 um square} -820.0 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -450 0 0 {name=MZC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -880 -480 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -920 -450 0 0 {name=l42 lab=c0}
C {lab_pin.sym} -880 -420 0 1 {name=l43 lab=nc}
C {lab_pin.sym} -880 -450 0 1 {name=l44 lab=vdd}
T {holds nc high while clk is low} -820.0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -300 0 0 {name=MCP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -880 -330 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -920 -300 0 0 {name=l46 lab=nc}
C {lab_pin.sym} -880 -270 0 1 {name=l47 lab=dc}
C {lab_pin.sym} -880 -300 0 1 {name=l48 lab=vdd}
T {minimum-length receiver: with 0.5 um devices the slow ramp crossed their threshold at 1.08 V, -40 C with so much gain that the transient stopped there; this one costs about 0.1 pC of crowbar charge an edge} -820.0 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -200 0 0 {name=MCN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -880 -230 0 1 {name=l49 lab=dc}
C {lab_pin.sym} -920 -200 0 0 {name=l50 lab=nc}
C {lab_pin.sym} -880 -170 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -880 -200 0 1 {name=l52 lab=vss}
T {dc rises at delay C} -820.0 -220 0 0 0.2 0.2 {}
T {delay D, about 6 ns more: l falls, then lt and lr rise} 1200 -850 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -750 0 0 {name=RD w=0.5e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -780 0 0 {name=l53 lab=dc}
C {lab_pin.sym} 1200 -720 0 0 {name=l54 lab=nd}
T {0.5 um wide rppd; with the 101 fF capacitor it sets the delay, which moves about 20% over the corners, 115 um} 1280.0 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -600 0 0 {name=CD model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 0 {name=l55 lab=nd}
C {lab_pin.sym} 1200 -570 0 0 {name=l56 lab=vss}
T {101 fF, 8.2 um square} 1280.0 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -450 0 0 {name=MZD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -480 0 1 {name=l57 lab=nd}
C {lab_pin.sym} 1180 -450 0 0 {name=l58 lab=c0b}
C {lab_pin.sym} 1220 -420 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1220 -450 0 1 {name=l60 lab=vss}
T {resets the delay node while clk is low, so every delay starts from the same level} 1280.0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MDP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -330 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l62 lab=nd}
C {lab_pin.sym} 1220 -270 0 1 {name=l63 lab=md}
C {lab_pin.sym} 1220 -300 0 1 {name=l64 lab=vdd}
T {minimum-length receiver: with 0.5 um devices the slow ramp crossed their threshold at 1.08 V, -40 C with so much gain that the transient stopped there; this one costs about 0.1 pC of crowbar charge an edge} 1280.0 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -230 0 1 {name=l65 lab=md}
C {lab_pin.sym} 1180 -200 0 0 {name=l66 lab=nd}
C {lab_pin.sym} 1220 -170 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1220 -200 0 1 {name=l68 lab=vss}
T {md falls at delay D} 1280.0 -220 0 0 0.2 0.2 {}
T {delay E, about 16 ns more: lr falls, then lt, then lc rises} 3300 -850 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3300 -950 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3260 -950 0 0 {name=l69 lab=md}
C {lab_pin.sym} 3340 -950 0 1 {name=l70 lab=dd}
T {drives delay E from a full logic level; fed from the weak receiver output md, the E edge stalled the transient in a few percent of the runs} 3380.0 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 -750 0 0 {name=RE w=0.5e-6 l=430e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -780 0 0 {name=l71 lab=dd}
C {lab_pin.sym} 3300 -720 0 0 {name=l72 lab=ne}
T {0.5 um wide rppd; with the 101 fF capacitor it sets the delay, which moves about 20% over the corners, 430 um} 3380.0 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -600 0 0 {name=CE model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -630 0 0 {name=l73 lab=ne}
C {lab_pin.sym} 3300 -570 0 0 {name=l74 lab=vss}
T {101 fF, 8.2 um square} 3380.0 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -450 0 0 {name=MZE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -480 0 1 {name=l75 lab=ne}
C {lab_pin.sym} 3280 -450 0 0 {name=l76 lab=c0b}
C {lab_pin.sym} 3320 -420 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 3320 -450 0 1 {name=l78 lab=vss}
T {resets the delay node while clk is low, so every delay starts from the same level} 3380.0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=MEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -330 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 3280 -300 0 0 {name=l80 lab=ne}
C {lab_pin.sym} 3320 -270 0 1 {name=l81 lab=me}
C {lab_pin.sym} 3320 -300 0 1 {name=l82 lab=vdd}
T {minimum-length receiver: with 0.5 um devices the slow ramp crossed their threshold at 1.08 V, -40 C with so much gain that the transient stopped there; this one costs about 0.1 pC of crowbar charge an edge} 3380.0 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -200 0 0 {name=MEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -230 0 1 {name=l83 lab=me}
C {lab_pin.sym} 3280 -200 0 0 {name=l84 lab=ne}
C {lab_pin.sym} 3320 -170 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 3320 -200 0 1 {name=l86 lab=vss}
T {me falls at delay E} 3380.0 -220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3300 100 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3260 100 0 0 {name=l87 lab=me}
C {lab_pin.sym} 3340 100 0 1 {name=l88 lab=de}
T {de rises at delay E} 3380.0 80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3300 -1100 0 0 {name=x23 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3260 -1100 0 0 {name=l130 lab=de}
C {lab_pin.sym} 3340 -1100 0 1 {name=l131 lab=mes}
T {mes: me restored to a sharp edge for the gates; each slow receiver output drives one inverter, because a receiver output that ramps through the threshold of several stacked gates stopped the transient at 1.08 V, -40 C} 3380.0 -1120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 -1100 0 0 {name=x24 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 -1100 0 0 {name=l132 lab=dd}
C {lab_pin.sym} 1240 -1100 0 1 {name=l133 lab=mds}
T {mds: md restored to a sharp edge, as mes} 1280.0 -1120 0 0 0.2 0.2 {}
T {phases; each gate also takes c0b, so no phase can pulse while the delays reset} -3000 100 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} -3000 200 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -3060 180 0 0 {name=l89 lab=c0b}
C {lab_pin.sym} -3060 220 0 0 {name=l90 lab=z2}
C {lab_pin.sym} -2940 200 0 1 {name=l91 lab=lcb}
T {plates leave y at the clock edge and return once lt is low} -2920.0 180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -3000 350 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -3040 350 0 0 {name=l92 lab=lcb}
C {lab_pin.sym} -2960 350 0 1 {name=l93 lab=lc}
T {lc} -2920.0 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} -3000 500 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -3060 460 0 0 {name=l94 lab=c0}
C {lab_pin.sym} -3060 500 0 0 {name=l95 lab=lcb}
C {lab_pin.sym} -3060 540 0 0 {name=l96 lab=mds}
C {lab_pin.sym} -2940 500 0 1 {name=l97 lab=lb}
T {latch from the end of lc to delay D} -2920.0 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -3000 650 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -3040 650 0 0 {name=l98 lab=lb}
C {lab_pin.sym} -2960 650 0 1 {name=l99 lab=l}
T {l} -2920.0 630 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -900 200 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -960 160 0 0 {name=l100 lab=c0b}
C {lab_pin.sym} -960 200 0 0 {name=l101 lab=mb}
C {lab_pin.sym} -960 240 0 0 {name=l102 lab=dc}
C {lab_pin.sym} -840 200 0 1 {name=l103 lab=ld}
T {hold stage transparent from delay B to delay C} -820.0 180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -900 350 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -940 350 0 0 {name=l104 lab=ld}
C {lab_pin.sym} -860 350 0 1 {name=l105 lab=ldb}
T {ldb} -820.0 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1200 200 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 140 0 0 {name=l106 lab=c0b}
C {lab_pin.sym} 1140 180 0 0 {name=l107 lab=mds}
C {lab_pin.sym} 1140 220 0 0 {name=l108 lab=z1}
C {lab_pin.sym} 1140 260 0 0 {name=l109 lab=lrn}
C {lab_pin.sym} 1260 200 0 1 {name=l110 lab=lt}
T {plates on taps once lr is high, until lr has fallen after delay E; x and y are then already on vmid, so the plate edges do not kick them past the rails and the taps give the same charge whatever the decision} 1280.0 180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 350 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 350 0 0 {name=l111 lab=lt}
C {lab_pin.sym} 1240 350 0 1 {name=l112 lab=ltb}
T {ltb} 1280.0 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1200 550 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 490 0 0 {name=l113 lab=c0b}
C {lab_pin.sym} 1140 530 0 0 {name=l114 lab=mds}
C {lab_pin.sym} 1140 570 0 0 {name=l115 lab=de}
C {lab_pin.sym} 1140 610 0 0 {name=l116 lab=l}
C {lab_pin.sym} 1260 550 0 1 {name=l117 lab=lr}
T {reset once l is low, until delay E} 1280.0 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 700 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 700 0 0 {name=l118 lab=lr}
C {lab_pin.sym} 1240 700 0 1 {name=l119 lab=lrn}
T {lrn, which holds lt off until lr is high} 1280.0 680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3300 200 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3240 180 0 0 {name=l120 lab=mes}
C {lab_pin.sym} 3240 220 0 0 {name=l121 lab=lr}
C {lab_pin.sym} 3360 200 0 1 {name=l122 lab=z1}
T {z1: delay E passed and lr is low} 3380.0 180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3300 350 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3240 330 0 0 {name=l123 lab=mes}
C {lab_pin.sym} 3240 370 0 0 {name=l124 lab=lt}
C {lab_pin.sym} 3360 350 0 1 {name=l125 lab=z2}
T {z2: delay E passed and lt is low} 3380.0 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3300 500 0 0 {name=x22 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3240 480 0 0 {name=l126 lab=ltb}
C {lab_pin.sym} 3240 520 0 0 {name=l127 lab=de}
C {lab_pin.sym} 3360 500 0 1 {name=l128 lab=lm}
T {lm: x, y and the latch tails to vmid, from lt high until delay E; it rises only once lr has shorted x to y and lt has moved the plates, and it falls with lr, before lt} 3380.0 480 0 0 0.2 0.2 {}
