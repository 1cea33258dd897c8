v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=inp dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inm dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=outp dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=outm dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=cm1s dir=out}
B 5 -102.5 -82.5 -97.5 -77.5 {name=cm1c dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=cm2s dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=cm2c dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vcmo dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ibias dir=inout}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 -100 -120 -80 -120 {}
T {inp} -75 -125 0 0 0.15 0.15 {}
L 4 -100 -100 -80 -100 {}
T {inm} -75 -105 0 0 0.15 0.15 {}
L 4 80 -120 100 -120 {}
T {outp} 75 -125 0 1 0.15 0.15 {}
L 4 80 -100 100 -100 {}
T {outm} 75 -105 0 1 0.15 0.15 {}
L 4 80 -80 100 -80 {}
T {cm1s} 75 -85 0 1 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
T {cm1c} -75 -85 0 0 0.15 0.15 {}
L 4 80 -60 100 -60 {}
T {cm2s} 75 -65 0 1 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
T {cm2c} -75 -65 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {vcmo} -75 -45 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {ibias} -75 -25 0 0 0.15 0.15 {}
T {vdd} 5 -158 0 0 0.15 0.15 {}
T {vss} 5 148 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 85 -155 0 0 0.2 0.2 {}
