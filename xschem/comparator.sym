v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 120 160 -120 160 {}
L 4 -120 160 -120 -160 {}
B 5 -142.5 -132.5 -137.5 -127.5 {name=inp dir=in}
B 5 -142.5 -112.5 -137.5 -107.5 {name=inm dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=refp dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=refm dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=lc dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=lcb dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=lt dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=ltb dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=l dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=lb dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=ld dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=ldb dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=lr dir=in}
B 5 -142.5 127.5 -137.5 132.5 {name=vmid dir=in}
B 5 -142.5 147.5 -137.5 152.5 {name=lm dir=in}
B 5 137.5 -112.5 142.5 -107.5 {name=vleakn dir=in}
B 5 137.5 -92.5 142.5 -87.5 {name=vleakp dir=in}
B 5 137.5 -132.5 142.5 -127.5 {name=out dir=out}
B 5 -82.5 -182.5 -77.5 -177.5 {name=vdd dir=inout}
B 5 -82.5 177.5 -77.5 182.5 {name=vss dir=inout}
L 4 -140 -130 -120 -130 {}
T {inp} -115 -136 0 0 0.15 0.15 {}
L 4 -140 -110 -120 -110 {}
T {inm} -115 -116 0 0 0.15 0.15 {}
L 4 -140 -90 -120 -90 {}
T {refp} -115 -96 0 0 0.15 0.15 {}
L 4 -140 -70 -120 -70 {}
T {refm} -115 -76 0 0 0.15 0.15 {}
L 4 -140 -50 -120 -50 {}
T {lc} -115 -56 0 0 0.15 0.15 {}
L 4 -140 -30 -120 -30 {}
T {lcb} -115 -36 0 0 0.15 0.15 {}
L 4 -140 -10 -120 -10 {}
T {lt} -115 -16 0 0 0.15 0.15 {}
L 4 -140 10 -120 10 {}
T {ltb} -115 4 0 0 0.15 0.15 {}
L 4 -140 30 -120 30 {}
T {l} -115 24 0 0 0.15 0.15 {}
L 4 -140 50 -120 50 {}
T {lb} -115 44 0 0 0.15 0.15 {}
L 4 -140 70 -120 70 {}
T {ld} -115 64 0 0 0.15 0.15 {}
L 4 -140 90 -120 90 {}
T {ldb} -115 84 0 0 0.15 0.15 {}
L 4 -140 110 -120 110 {}
T {lr} -115 104 0 0 0.15 0.15 {}
L 4 -140 130 -120 130 {}
T {vmid} -115 124 0 0 0.15 0.15 {}
L 4 -140 150 -120 150 {}
T {lm} -115 144 0 0 0.15 0.15 {}
L 4 120 -130 140 -130 {}
T {out} 115 -136 0 1 0.15 0.15 {}
L 4 120 -110 140 -110 {}
T {vleakn} 115 -116 0 1 0.15 0.15 {}
L 4 120 -90 140 -90 {}
T {vleakp} 115 -96 0 1 0.15 0.15 {}
L 4 -80 -180 -80 -160 {}
T {vdd} -75 -156 0 0 0.15 0.15 {}
L 4 -80 180 -80 160 {}
T {vss} -75 146 0 0 0.15 0.15 {}
T {@symname} -110 -155 0 0 0.25 0.25 {}
T {@name} 125 -180 0 0 0.2 0.2 {}
