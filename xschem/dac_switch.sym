v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 60 -30 80 -30 {}
L 4 60 30 80 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=sel dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=vrefp dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=vrefn dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=outp dir=out}
B 5 77.5 27.5 82.5 32.5 {name=outm dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -35 -10 0 0 0.22 0.22 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {sel} -55 -35 0 0 0.15 0.15 {}
T {vrefp} -55 -5 0 0 0.15 0.15 {}
T {vrefn} -55 25 0 0 0.15 0.15 {}
T {outp} 25 -35 0 0 0.15 0.15 {}
T {outm} 25 25 0 0 0.15 0.15 {}
