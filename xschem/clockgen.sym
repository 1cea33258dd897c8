v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=clk dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=lc dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=lcb dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=lt dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=ltb dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=l dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=lb dir=out}
B 5 117.5 17.5 122.5 22.5 {name=ld dir=out}
B 5 117.5 37.5 122.5 42.5 {name=ldb dir=out}
B 5 117.5 57.5 122.5 62.5 {name=lr dir=out}
B 5 117.5 77.5 122.5 82.5 {name=lm dir=out}
B 5 117.5 97.5 122.5 102.5 {name=clkout dir=out}
B 5 -62.5 -152.5 -57.5 -147.5 {name=vdd dir=inout}
B 5 -62.5 147.5 -57.5 152.5 {name=vss dir=inout}
L 4 -120 -100 -100 -100 {}
T {clk} -95 -106 0 0 0.15 0.15 {}
L 4 100 -100 120 -100 {}
T {lc} 95 -106 0 1 0.15 0.15 {}
L 4 100 -80 120 -80 {}
T {lcb} 95 -86 0 1 0.15 0.15 {}
L 4 100 -60 120 -60 {}
T {lt} 95 -66 0 1 0.15 0.15 {}
L 4 100 -40 120 -40 {}
T {ltb} 95 -46 0 1 0.15 0.15 {}
L 4 100 -20 120 -20 {}
T {l} 95 -26 0 1 0.15 0.15 {}
L 4 100 0 120 0 {}
T {lb} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
T {ld} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
T {ldb} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
T {lr} 95 54 0 1 0.15 0.15 {}
L 4 100 80 120 80 {}
T {lm} 95 74 0 1 0.15 0.15 {}
L 4 100 100 120 100 {}
T {clkout} 95 94 0 1 0.15 0.15 {}
L 4 -60 -150 -60 -130 {}
T {vdd} -55 -126 0 0 0.15 0.15 {}
L 4 -60 150 -60 130 {}
T {vss} -55 116 0 0 0.15 0.15 {}
T {@symname} -90 -125 0 0 0.25 0.25 {}
T {@name} 105 -150 0 0 0.2 0.2 {}
