v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vrefp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vrefn dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=t1 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=t3 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=t5 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=t7 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=t9 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=t11 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=t13 dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vmid dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=vleakn dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=vleakp dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60 {}
T {vrefp} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {vrefn} -75 -46 0 0 0.15 0.15 {}
L 4 80 -60 100 -60 {}
T {t1} 75 -66 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {t3} 75 -46 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {t5} 75 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
T {t7} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {t9} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {t11} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {t13} 75 54 0 1 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {vmid} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {vleakn} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {vleakp} -75 54 0 0 0.15 0.15 {}
L 4 0 -110 0 -90 {}
T {vdd} 5 -86 0 0 0.15 0.15 {}
L 4 0 110 0 90 {}
T {vss} 5 76 0 0 0.15 0.15 {}
T {@symname} -70 -85 0 0 0.25 0.25 {}
T {@name} 85 -110 0 0 0.2 0.2 {}
