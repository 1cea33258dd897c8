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
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 60 -30 80 -30 {}
L 4 60 0 80 0 {}
L 4 60 30 80 30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=ibias1 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=ibias2 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=ibias3 dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {ibias1} 20 -35 0 0 0.15 0.15 {}
T {ibias2} 20 -5 0 0 0.15 0.15 {}
T {ibias3} 20 25 0 0 0.15 0.15 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
T {vss} 5 48 0 0 0.15 0.15 {}
