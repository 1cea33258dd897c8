v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {comparator phases from the two edges of clk through stdcell gates: the rising edge samples and starts the latch, the falling edge closes the hold after the logic has registered the code, then resets the latch and returns the plates to y} -4200 -1300 0 0 0.35 0.35 {}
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
T {clock input} -3000 -1300 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -3000 -1200 0 0 {name=x0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -3040 -1200 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -2960 -1200 0 1 {name=l2 lab=c0b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -3000 -1100 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -3040 -1100 0 0 {name=l3 lab=c0b}
C {lab_pin.sym} -2960 -1100 0 1 {name=l4 lab=c0}
T {c0 rises at the sample and falls at the logic clock edge} -2880 -1120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -3000 -1000 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -3040 -1000 0 0 {name=l5 lab=c0}
C {lab_pin.sym} -2960 -1000 0 1 {name=l6 lab=clkout}
T {clock of the logic's bridge} -2880 -1020 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -3000 -900 0 0 {name=xdh VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -3040 -900 0 0 {name=l7 lab=clkout}
C {lab_pin.sym} -2960 -900 0 1 {name=l8 lab=ch}
T {ld falls this delay after the logic's clock edge, so the hold closes on a registered code} -2880 -920 0 0 0.2 0.2 {}
T {latch and hold} -3000 -750 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} -3000 -650 0 0 {name=xlb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -3080 -690 0 0 {name=l9 lab=c0}
C {lab_pin.sym} -3080 -650 0 0 {name=l10 lab=lcb}
C {lab_pin.sym} -3080 -610 0 0 {name=l11 lab=ld}
C {lab_pin.sym} -2920 -650 0 1 {name=l12 lab=lb}
T {l rises once lc is low, and falls only after ld has fallen} -2880 -670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -3000 -500 0 0 {name=xl VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -3040 -500 0 0 {name=l13 lab=lb}
C {lab_pin.sym} -2960 -500 0 1 {name=l14 lab=l}
C {sg13g2_stdcells/sg13g2_and2_2.sym} -3000 -400 0 0 {name=xld VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -3060 -420 0 0 {name=l15 lab=ch}
C {lab_pin.sym} -3060 -380 0 0 {name=l16 lab=l}
C {lab_pin.sym} -2940 -400 0 1 {name=l17 lab=ld}
T {hold transparent while l and the delayed clock are both high} -2880 -420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -3000 -300 0 0 {name=xldb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -3040 -300 0 0 {name=l18 lab=ld}
C {lab_pin.sym} -2960 -300 0 1 {name=l19 lab=ldb}
T {reset length} -900 -1300 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -900 -1200 0 0 {name=xd1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -940 -1200 0 0 {name=l20 lab=l}
C {lab_pin.sym} -860 -1200 0 1 {name=l21 lab=d1}
T {ten stages of a delay cell and an or gate, about 0.45 ns a stage at 1.2 V and 27 C: lx follows the rise of l at once and its fall after the whole chain, so lm lasts about 3.5 ns and nothing in the chain switches in sequence at the rising edge} -780 -1220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -600 -1200 0 0 {name=xo1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 -1220 0 0 {name=l22 lab=d1}
C {lab_pin.sym} -660 -1180 0 0 {name=l23 lab=l}
C {lab_pin.sym} -540 -1200 0 1 {name=l24 lab=s1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -900 -1100 0 0 {name=xd2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -940 -1100 0 0 {name=l25 lab=s1}
C {lab_pin.sym} -860 -1100 0 1 {name=l26 lab=d2}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -600 -1100 0 0 {name=xo2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 -1120 0 0 {name=l27 lab=d2}
C {lab_pin.sym} -660 -1080 0 0 {name=l28 lab=l}
C {lab_pin.sym} -540 -1100 0 1 {name=l29 lab=s2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -900 -1000 0 0 {name=xd3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -940 -1000 0 0 {name=l30 lab=s2}
C {lab_pin.sym} -860 -1000 0 1 {name=l31 lab=d3}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -600 -1000 0 0 {name=xo3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 -1020 0 0 {name=l32 lab=d3}
C {lab_pin.sym} -660 -980 0 0 {name=l33 lab=l}
C {lab_pin.sym} -540 -1000 0 1 {name=l34 lab=s3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -900 -900 0 0 {name=xd4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -940 -900 0 0 {name=l35 lab=s3}
C {lab_pin.sym} -860 -900 0 1 {name=l36 lab=d4}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -600 -900 0 0 {name=xo4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 -920 0 0 {name=l37 lab=d4}
C {lab_pin.sym} -660 -880 0 0 {name=l38 lab=l}
C {lab_pin.sym} -540 -900 0 1 {name=l39 lab=s4}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -900 -800 0 0 {name=xd5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -940 -800 0 0 {name=l40 lab=s4}
C {lab_pin.sym} -860 -800 0 1 {name=l41 lab=d5}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -600 -800 0 0 {name=xo5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 -820 0 0 {name=l42 lab=d5}
C {lab_pin.sym} -660 -780 0 0 {name=l43 lab=l}
C {lab_pin.sym} -540 -800 0 1 {name=l44 lab=s5}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -900 -700 0 0 {name=xd6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -940 -700 0 0 {name=l45 lab=s5}
C {lab_pin.sym} -860 -700 0 1 {name=l46 lab=d6}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -600 -700 0 0 {name=xo6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 -720 0 0 {name=l47 lab=d6}
C {lab_pin.sym} -660 -680 0 0 {name=l48 lab=l}
C {lab_pin.sym} -540 -700 0 1 {name=l49 lab=s6}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -900 -600 0 0 {name=xd7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -940 -600 0 0 {name=l50 lab=s6}
C {lab_pin.sym} -860 -600 0 1 {name=l51 lab=d7}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -600 -600 0 0 {name=xo7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 -620 0 0 {name=l52 lab=d7}
C {lab_pin.sym} -660 -580 0 0 {name=l53 lab=l}
C {lab_pin.sym} -540 -600 0 1 {name=l54 lab=s7}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -900 -500 0 0 {name=xd8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -940 -500 0 0 {name=l55 lab=s7}
C {lab_pin.sym} -860 -500 0 1 {name=l56 lab=d8}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -600 -500 0 0 {name=xo8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 -520 0 0 {name=l57 lab=d8}
C {lab_pin.sym} -660 -480 0 0 {name=l58 lab=l}
C {lab_pin.sym} -540 -500 0 1 {name=l59 lab=s8}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -900 -400 0 0 {name=xd9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -940 -400 0 0 {name=l60 lab=s8}
C {lab_pin.sym} -860 -400 0 1 {name=l61 lab=d9}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -600 -400 0 0 {name=xo9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 -420 0 0 {name=l62 lab=d9}
C {lab_pin.sym} -660 -380 0 0 {name=l63 lab=l}
C {lab_pin.sym} -540 -400 0 1 {name=l64 lab=s9}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -900 -300 0 0 {name=xd10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -940 -300 0 0 {name=l65 lab=s9}
C {lab_pin.sym} -860 -300 0 1 {name=l66 lab=d10}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -600 -300 0 0 {name=xo10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 -320 0 0 {name=l67 lab=d10}
C {lab_pin.sym} -660 -280 0 0 {name=l68 lab=l}
C {lab_pin.sym} -540 -300 0 1 {name=l69 lab=lx}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -900 -100 0 0 {name=xlxb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -940 -100 0 0 {name=l70 lab=lx}
C {lab_pin.sym} -860 -100 0 1 {name=l71 lab=lxb}
T {reset and plates on taps} 1200 -1300 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 -1200 0 0 {name=xn1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -1220 0 0 {name=l72 lab=lx}
C {lab_pin.sym} 1140 -1180 0 0 {name=l73 lab=lm}
C {lab_pin.sym} 1260 -1200 0 1 {name=l74 lab=n1}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1200 -1100 0 0 {name=xlr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -1120 0 0 {name=l75 lab=l}
C {lab_pin.sym} 1140 -1080 0 0 {name=l76 lab=n1}
C {lab_pin.sym} 1260 -1100 0 1 {name=l77 lab=lr}
T {latch nodes shorted from the fall of l until lm has fallen} 1320 -1120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 -1000 0 0 {name=xlrn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 -1000 0 0 {name=l78 lab=lr}
C {lab_pin.sym} 1240 -1000 0 1 {name=l79 lab=lrn}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 -900 0 0 {name=xlt VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 -900 0 0 {name=l80 lab=lrn}
C {lab_pin.sym} 1240 -900 0 1 {name=l81 lab=lt}
T {plates on taps with lr, which x holds away from the latch swing, until after lr falls} 1320 -920 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 -800 0 0 {name=xltb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 -800 0 0 {name=l82 lab=lt}
C {lab_pin.sym} 1240 -800 0 1 {name=l83 lab=ltb}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1200 -700 0 0 {name=xlm VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -720 0 0 {name=l84 lab=ltb}
C {lab_pin.sym} 1140 -680 0 0 {name=l85 lab=lxb}
C {lab_pin.sym} 1260 -700 0 1 {name=l86 lab=lm}
T {x, y, their latch nodes and the tails to vmid once the plates are on the taps, until lx falls} 1320 -720 0 0 0.2 0.2 {}
T {tracking} 1200 -450 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor4_2.sym} 1200 -350 0 0 {name=xlc VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -410 0 0 {name=l87 lab=c0}
C {lab_pin.sym} 1140 -370 0 0 {name=l88 lab=l}
C {lab_pin.sym} 1140 -330 0 0 {name=l89 lab=lt}
C {lab_pin.sym} 1140 -290 0 0 {name=l90 lab=lx}
C {lab_pin.sym} 1260 -350 0 1 {name=l91 lab=lc}
T {plates on y from the fall of lt to the next rising edge} 1320 -370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 -200 0 0 {name=xlcb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 -200 0 0 {name=l92 lab=lc}
C {lab_pin.sym} 1240 -200 0 1 {name=l93 lab=lcb}
