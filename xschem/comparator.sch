v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {capacitively coupled latch comparator: plates track y during lc and float from the sample; after the latch, lr shorts x to y, lt puts the plates on the taps and lm sets x, y and the latch tails to vmid} -4200 -1250 0 0 0.35 0.35 {}
C {ipin.sym} -4200 -1150 0 0 {name=p1 lab=inp}
C {ipin.sym} -4200 -1110 0 0 {name=p2 lab=inm}
C {ipin.sym} -4200 -1070 0 0 {name=p3 lab=refp}
C {ipin.sym} -4200 -1030 0 0 {name=p4 lab=refm}
C {ipin.sym} -4200 -990 0 0 {name=p5 lab=lc}
C {ipin.sym} -4200 -950 0 0 {name=p6 lab=lcb}
C {ipin.sym} -4200 -910 0 0 {name=p7 lab=lt}
C {ipin.sym} -4200 -870 0 0 {name=p8 lab=ltb}
C {ipin.sym} -4200 -830 0 0 {name=p9 lab=l}
C {ipin.sym} -4200 -790 0 0 {name=p10 lab=lb}
C {ipin.sym} -4200 -750 0 0 {name=p11 lab=ld}
C {ipin.sym} -4200 -710 0 0 {name=p12 lab=ldb}
C {ipin.sym} -4200 -670 0 0 {name=p13 lab=lr}
C {ipin.sym} -4200 -390 0 0 {name=p20 lab=lm}
C {opin.sym} -4200 -590 0 0 {name=p15 lab=out}
C {ipin.sym} -4200 -630 0 0 {name=p14 lab=vmid}
C {ipin.sym} -4200 -550 0 0 {name=p16 lab=vleakn}
C {ipin.sym} -4200 -510 0 0 {name=p19 lab=vleakp}
C {iopin.sym} -4200 -470 0 0 {name=p17 lab=vdd}
C {iopin.sym} -4200 -430 0 0 {name=p18 lab=vss}
T {capacitively coupled latch comparator: the plates track y during lc and float from the sample; the latch works on its own nodes xl and yl, cut from x and y while l is high; after the latch lr shorts xl to yl, lt puts the plates on the taps and lm sets x, y, xl, yl and the tails to vmid} -4200 -1250 0 0 0.35 0.35 {}
T {coupling} -3300 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -3300 -1100 0 0 {name=CP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -3300 -1130 0 0 {name=l1 lab=x}
C {lab_pin.sym} -3300 -1070 0 0 {name=l2 lab=pp}
T {150 fF, 10 x 10 um: with about 60 fF on x and its latch node the signal reaches the latch with a gain near 0.7; bottom plate on the switched side} -3220 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -3300 -950 0 0 {name=CM model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -3300 -980 0 0 {name=l3 lab=y}
C {lab_pin.sym} -3300 -920 0 0 {name=l4 lab=pm}
T {matched to CP, drawn as its common-centroid twin} -3220 -970 0 0 0.2 0.2 {}
T {plate switches} -2100 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 -1100 0 0 {name=MSN1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 -1130 0 1 {name=l5 lab=pp}
C {lab_pin.sym} -2120 -1100 0 0 {name=l6 lab=lc}
C {lab_pin.sym} -2080 -1070 0 1 {name=l7 lab=inp}
C {lab_pin.sym} -2080 -1100 0 1 {name=l8 lab=vss}
T {plate P on inp while lc; 0.15 / 0.3 um: the short-channel pair is off near VDD/2 at 1.08 V, -40 C, this one still conducts 4.6 uS, and its small channel charge, left on the floating plate at the sample, shifts the outer thresholds little} -2020 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2100 -1000 0 0 {name=MSP1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 -1030 0 1 {name=l9 lab=inp}
C {lab_pin.sym} -2120 -1000 0 0 {name=l10 lab=lcb}
C {lab_pin.sym} -2080 -970 0 1 {name=l11 lab=pp}
C {lab_pin.sym} -2080 -1000 0 1 {name=l12 lab=vdd}
T {passes the upper half of y (up to VDD - 0.15 V)} -2020 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 -900 0 0 {name=MSN2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 -930 0 1 {name=l13 lab=pm}
C {lab_pin.sym} -2120 -900 0 0 {name=l14 lab=lc}
C {lab_pin.sym} -2080 -870 0 1 {name=l15 lab=inm}
C {lab_pin.sym} -2080 -900 0 1 {name=l16 lab=vss}
T {plate M on inm, twin of MSN1} -2020 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2100 -800 0 0 {name=MSP2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 -830 0 1 {name=l17 lab=inm}
C {lab_pin.sym} -2120 -800 0 0 {name=l18 lab=lcb}
C {lab_pin.sym} -2080 -770 0 1 {name=l19 lab=pm}
C {lab_pin.sym} -2080 -800 0 1 {name=l20 lab=vdd}
T {twin of MSP1} -2020 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 -650 0 0 {name=MTN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 -680 0 1 {name=l21 lab=pp}
C {lab_pin.sym} -2120 -650 0 0 {name=l22 lab=lt}
C {lab_pin.sym} -2080 -620 0 1 {name=l23 lab=refp}
C {lab_pin.sym} -2080 -650 0 1 {name=l24 lab=vss}
T {plate P on its tap while lt; 4 / 0.13 um settles the plate within lm at 1.08 V, -40 C, where a tap near VDD/2 leaves both halves near their threshold (2 um left the trip point of comparator 2 more than 30 mV low); the charge it leaves when lt opens is wiped when lc closes} -2020 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2100 -550 0 0 {name=MTP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 -580 0 1 {name=l25 lab=refp}
C {lab_pin.sym} -2120 -550 0 0 {name=l26 lab=ltb}
C {lab_pin.sym} -2080 -520 0 1 {name=l27 lab=pp}
C {lab_pin.sym} -2080 -550 0 1 {name=l28 lab=vdd}
T {upper taps at 1.08 V} -2020 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 -450 0 0 {name=MTN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 -480 0 1 {name=l29 lab=pm}
C {lab_pin.sym} -2120 -450 0 0 {name=l30 lab=lt}
C {lab_pin.sym} -2080 -420 0 1 {name=l31 lab=refm}
C {lab_pin.sym} -2080 -450 0 1 {name=l32 lab=vss}
T {twin of MTN1} -2020 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2100 -350 0 0 {name=MTP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 -380 0 1 {name=l33 lab=refm}
C {lab_pin.sym} -2120 -350 0 0 {name=l34 lab=ltb}
C {lab_pin.sym} -2080 -320 0 1 {name=l35 lab=pm}
C {lab_pin.sym} -2080 -350 0 1 {name=l36 lab=vdd}
T {twin of MTP1} -2020 -370 0 0 0.2 0.2 {}
T {reset} -2100 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 -150 0 0 {name=MRX l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 -180 0 1 {name=l37 lab=x}
C {lab_pin.sym} -2120 -150 0 0 {name=l38 lab=lm}
C {lab_pin.sym} -2080 -120 0 1 {name=l39 lab=vmid}
C {lab_pin.sym} -2080 -150 0 1 {name=l40 lab=vss}
T {sets x to vmid while lm; 2 / 0.13 um settles x within 1 mV in the shortest lm at 1.08 V, -40 C, with its plate on the tap} -2020 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 -50 0 0 {name=MRY l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 -80 0 1 {name=l41 lab=y}
C {lab_pin.sym} -2120 -50 0 0 {name=l42 lab=lm}
C {lab_pin.sym} -2080 -20 0 1 {name=l43 lab=vmid}
C {lab_pin.sym} -2080 -50 0 1 {name=l44 lab=vss}
T {twin of MRX} -2020 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 50 0 0 {name=MRTN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 20 0 1 {name=l45 lab=tn}
C {lab_pin.sym} -2120 50 0 0 {name=l46 lab=lm}
C {lab_pin.sym} -2080 80 0 1 {name=l47 lab=vmid}
C {lab_pin.sym} -2080 50 0 1 {name=l48 lab=vss}
T {sets the nmos tail to vmid, so the latch starts every decision from the same state} -2020 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 150 0 0 {name=MRTP l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 120 0 1 {name=l49 lab=tp}
C {lab_pin.sym} -2120 150 0 0 {name=l50 lab=lm}
C {lab_pin.sym} -2080 180 0 1 {name=l51 lab=vmid}
C {lab_pin.sym} -2080 150 0 1 {name=l52 lab=vss}
T {sets the pmos tail to vmid; an nmos passes the level below VDD/2 at every corner} -2020 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 250 0 0 {name=MRXY l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 220 0 1 {name=l53 lab=xl}
C {lab_pin.sym} -2120 250 0 0 {name=l54 lab=lr}
C {lab_pin.sym} -2080 280 0 1 {name=l55 lab=yl}
C {lab_pin.sym} -2080 250 0 1 {name=l56 lab=vss}
T {shorts the latch nodes while lr: both leave the rails together before lm joins them to x and y, so neither is carried past a rail} -2020 230 0 0 0.2 0.2 {}
T {isolation} -2100 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 450 0 0 {name=MINX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 420 0 1 {name=l57 lab=x}
C {lab_pin.sym} -2120 450 0 0 {name=l58 lab=lc}
C {lab_pin.sym} -2080 480 0 1 {name=l59 lab=xl}
C {lab_pin.sym} -2080 450 0 1 {name=l60 lab=vss}
T {x on its latch node while lc; open while l, so the latch swing reaches neither x nor the floating plate. Small, because its channel charge lands on xl at the sample} -2020 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2100 550 0 0 {name=MIPX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 520 0 1 {name=l61 lab=xl}
C {lab_pin.sym} -2120 550 0 0 {name=l62 lab=lcb}
C {lab_pin.sym} -2080 580 0 1 {name=l63 lab=x}
C {lab_pin.sym} -2080 550 0 1 {name=l64 lab=vdd}
T {passes x above VDD/2, where it tracks a high y} -2020 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 650 0 0 {name=MIMX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 620 0 1 {name=l65 lab=x}
C {lab_pin.sym} -2120 650 0 0 {name=l66 lab=lm}
C {lab_pin.sym} -2080 680 0 1 {name=l67 lab=xl}
C {lab_pin.sym} -2080 650 0 1 {name=l68 lab=vss}
T {x on its latch node while lm, so xl reaches vmid with x} -2020 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 750 0 0 {name=MINY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 720 0 1 {name=l69 lab=y}
C {lab_pin.sym} -2120 750 0 0 {name=l70 lab=lc}
C {lab_pin.sym} -2080 780 0 1 {name=l71 lab=yl}
C {lab_pin.sym} -2080 750 0 1 {name=l72 lab=vss}
T {twin of MINX} -2020 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2100 850 0 0 {name=MIPY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 820 0 1 {name=l73 lab=yl}
C {lab_pin.sym} -2120 850 0 0 {name=l74 lab=lcb}
C {lab_pin.sym} -2080 880 0 1 {name=l75 lab=y}
C {lab_pin.sym} -2080 850 0 1 {name=l76 lab=vdd}
T {twin of MIPX} -2020 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 950 0 0 {name=MIMY l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -2080 920 0 1 {name=l77 lab=y}
C {lab_pin.sym} -2120 950 0 0 {name=l78 lab=lm}
C {lab_pin.sym} -2080 980 0 1 {name=l79 lab=yl}
C {lab_pin.sym} -2080 950 0 1 {name=l80 lab=vss}
T {twin of MIMX} -2020 930 0 0 0.2 0.2 {}
T {leak} -300 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 450 0 0 {name=MLNX l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 420 0 1 {name=l81 lab=x}
C {lab_pin.sym} -320 450 0 0 {name=l82 lab=vleakn}
C {lab_pin.sym} -280 480 0 1 {name=l83 lab=mx}
C {lab_pin.sym} -280 450 0 1 {name=l84 lab=vss}
T {leak of x to vmid while it tracks: an nmos and a pmos in series, each biased from its replica in the ladder cell, pass a few nA either way in weak inversion at every corner, so x is never left floating and droops a few mV over a clock. 0.15 / 2 um: the gate area of longer devices stored the previous decision on mx and gave 7 mV of hysteresis} -220 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 550 0 0 {name=MLPX l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 520 0 1 {name=l85 lab=vmid}
C {lab_pin.sym} -320 550 0 0 {name=l86 lab=vleakp}
C {lab_pin.sym} -280 580 0 1 {name=l87 lab=mx}
C {lab_pin.sym} -280 550 0 1 {name=l88 lab=vmid}
T {the pmos half, body on vmid as in its replica: limits the current when x is below vmid, as MLNX does when x is above it} -220 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 650 0 0 {name=MLNY l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 620 0 1 {name=l89 lab=y}
C {lab_pin.sym} -320 650 0 0 {name=l90 lab=vleakn}
C {lab_pin.sym} -280 680 0 1 {name=l91 lab=my}
C {lab_pin.sym} -280 650 0 1 {name=l92 lab=vss}
T {twin of MLNX} -220 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 750 0 0 {name=MLPY l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 720 0 1 {name=l93 lab=vmid}
C {lab_pin.sym} -320 750 0 0 {name=l94 lab=vleakp}
C {lab_pin.sym} -280 780 0 1 {name=l95 lab=my}
C {lab_pin.sym} -280 750 0 1 {name=l96 lab=vmid}
T {twin of MLPX} -220 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 850 0 0 {name=MLNT l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 820 0 1 {name=l97 lab=tn}
C {lab_pin.sym} -320 850 0 0 {name=l98 lab=vleakn}
C {lab_pin.sym} -280 880 0 1 {name=l99 lab=mt}
C {lab_pin.sym} -280 850 0 1 {name=l100 lab=vss}
T {leak of the nmos tail to vmid, as for x, so tn is held between lm and l. Holding the tails at vmid through a switch made the latch a weak amplifier while x and y sit above vmid, and it read a wrong level} -220 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 950 0 0 {name=MLPT l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 920 0 1 {name=l101 lab=vmid}
C {lab_pin.sym} -320 950 0 0 {name=l102 lab=vleakp}
C {lab_pin.sym} -280 980 0 1 {name=l103 lab=mt}
C {lab_pin.sym} -280 950 0 1 {name=l104 lab=vmid}
T {its pmos half} -220 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1050 0 0 {name=MLNU l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 1020 0 1 {name=l105 lab=tp}
C {lab_pin.sym} -320 1050 0 0 {name=l106 lab=vleakn}
C {lab_pin.sym} -280 1080 0 1 {name=l107 lab=mu}
C {lab_pin.sym} -280 1050 0 1 {name=l108 lab=vss}
T {leak of the pmos tail, as MLNT} -220 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1150 0 0 {name=MLPU l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 1120 0 1 {name=l109 lab=vmid}
C {lab_pin.sym} -320 1150 0 0 {name=l110 lab=vleakp}
C {lab_pin.sym} -280 1180 0 1 {name=l111 lab=mu}
C {lab_pin.sym} -280 1150 0 1 {name=l112 lab=vmid}
T {its pmos half} -220 1130 0 0 0.2 0.2 {}
T {latch} -300 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -1100 0 0 {name=MLN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -1130 0 1 {name=l113 lab=xl}
C {lab_pin.sym} -320 -1100 0 0 {name=l114 lab=yl}
C {lab_pin.sym} -280 -1070 0 1 {name=l115 lab=tn}
C {lab_pin.sym} -280 -1100 0 1 {name=l116 lab=vss}
T {2 / 0.5 um: 1 um2 keeps the pair threshold mismatch near 4 mV, and the short length keeps the threshold low at 1.08 V, cold} -220 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -1000 0 0 {name=MLN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -1030 0 1 {name=l117 lab=yl}
C {lab_pin.sym} -320 -1000 0 0 {name=l118 lab=xl}
C {lab_pin.sym} -280 -970 0 1 {name=l119 lab=tn}
C {lab_pin.sym} -280 -1000 0 1 {name=l120 lab=vss}
T {twin of MLN1} -220 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -900 0 0 {name=MLP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -930 0 1 {name=l121 lab=tp}
C {lab_pin.sym} -320 -900 0 0 {name=l122 lab=yl}
C {lab_pin.sym} -280 -870 0 1 {name=l123 lab=xl}
C {lab_pin.sym} -280 -900 0 1 {name=l124 lab=vdd}
T {pull-up half, 2 / 0.5 um for matching} -220 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -800 0 0 {name=MLP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -830 0 1 {name=l125 lab=tp}
C {lab_pin.sym} -320 -800 0 0 {name=l126 lab=xl}
C {lab_pin.sym} -280 -770 0 1 {name=l127 lab=yl}
C {lab_pin.sym} -280 -800 0 1 {name=l128 lab=vdd}
T {twin of MLP1} -220 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -650 0 0 {name=MFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -680 0 1 {name=l129 lab=tn}
C {lab_pin.sym} -320 -650 0 0 {name=l130 lab=l}
C {lab_pin.sym} -280 -620 0 1 {name=l131 lab=vss}
C {lab_pin.sym} -280 -650 0 1 {name=l132 lab=vss}
T {enables the latch while l; 0.5 / 0.13 um, small, because its channel charge lands on the low latch node when l falls} -220 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -550 0 0 {name=MFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -580 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} -320 -550 0 0 {name=l134 lab=lb}
C {lab_pin.sym} -280 -520 0 1 {name=l135 lab=tp}
C {lab_pin.sym} -280 -550 0 1 {name=l136 lab=vdd}
T {enables the pull-up half while l; 1 / 0.13 um, twice MFN for the slower holes, small for the same reason} -220 -570 0 0 0.2 0.2 {}
T {C2MOS hold: transparent while ld, latched by the clocked feedback inverter when ld falls} 1500 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -1100 0 0 {name=MHP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -1130 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1480 -1100 0 0 {name=l138 lab=xl}
C {lab_pin.sym} 1520 -1070 0 1 {name=l139 lab=hx1}
C {lab_pin.sym} 1520 -1100 0 1 {name=l140 lab=vdd}
T {input inverter on xl: minimum size, so xl sees a small load} 1580 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -1000 0 0 {name=MHP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -1030 0 1 {name=l141 lab=hx1}
C {lab_pin.sym} 1480 -1000 0 0 {name=l142 lab=ldb}
C {lab_pin.sym} 1520 -970 0 1 {name=l143 lab=nb}
C {lab_pin.sym} 1520 -1000 0 1 {name=l144 lab=vdd}
T {clocked, next to the output} 1580 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -900 0 0 {name=MHN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -930 0 1 {name=l145 lab=nb}
C {lab_pin.sym} 1480 -900 0 0 {name=l146 lab=ld}
C {lab_pin.sym} 1520 -870 0 1 {name=l147 lab=hx2}
C {lab_pin.sym} 1520 -900 0 1 {name=l148 lab=vss}
T {clocked} 1580 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -800 0 0 {name=MHN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -830 0 1 {name=l149 lab=hx2}
C {lab_pin.sym} 1480 -800 0 0 {name=l150 lab=xl}
C {lab_pin.sym} 1520 -770 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1520 -800 0 1 {name=l152 lab=vss}
T {minimum size} 1580 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -1100 0 0 {name=MKP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -1130 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 3280 -1100 0 0 {name=l154 lab=out}
C {lab_pin.sym} 3320 -1070 0 1 {name=l155 lab=ka1}
C {lab_pin.sym} 3320 -1100 0 1 {name=l156 lab=vdd}
T {clocked feedback from out, on while ld is low, so nb is driven until ld rises again} 3380 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -1000 0 0 {name=MKP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -1030 0 1 {name=l157 lab=ka1}
C {lab_pin.sym} 3280 -1000 0 0 {name=l158 lab=ld}
C {lab_pin.sym} 3320 -970 0 1 {name=l159 lab=nb}
C {lab_pin.sym} 3320 -1000 0 1 {name=l160 lab=vdd}
T {clocked} 3380 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -900 0 0 {name=MKN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -930 0 1 {name=l161 lab=nb}
C {lab_pin.sym} 3280 -900 0 0 {name=l162 lab=ldb}
C {lab_pin.sym} 3320 -870 0 1 {name=l163 lab=ka2}
C {lab_pin.sym} 3320 -900 0 1 {name=l164 lab=vss}
T {clocked} 3380 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -800 0 0 {name=MKN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -830 0 1 {name=l165 lab=ka2}
C {lab_pin.sym} 3280 -800 0 0 {name=l166 lab=out}
C {lab_pin.sym} 3320 -770 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3320 -800 0 1 {name=l168 lab=vss}
T {feedback data device} 3380 -820 0 0 0.2 0.2 {}
T {load on yl matching the input inverter on xl} 1500 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -650 0 0 {name=MDP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -680 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1480 -650 0 0 {name=l170 lab=yl}
C {lab_pin.sym} 1520 -620 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1520 -650 0 1 {name=l172 lab=vdd}
T {gate capacitance only: channel ends on vdd, as MHP1 sees it} 1580 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -550 0 0 {name=MDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -580 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1480 -550 0 0 {name=l174 lab=yl}
C {lab_pin.sym} 1520 -520 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1520 -550 0 1 {name=l176 lab=vss}
T {gate capacitance only: channel ends on vss, as MHN1 sees it} 1580 -570 0 0 0.2 0.2 {}
T {output} 3300 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -150 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -180 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 3280 -150 0 0 {name=l178 lab=nb}
C {lab_pin.sym} 3320 -120 0 1 {name=l179 lab=out}
C {lab_pin.sym} 3320 -150 0 1 {name=l180 lab=vdd}
T {drives the bridge, 20 fF of wire and the feedback inverter in a few ns} 3380 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -50 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -80 0 1 {name=l181 lab=out}
C {lab_pin.sym} 3280 -50 0 0 {name=l182 lab=nb}
C {lab_pin.sym} 3320 -20 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3320 -50 0 1 {name=l184 lab=vss}
T {out is high when y exceeds the threshold} 3380 -70 0 0 0.2 0.2 {}
