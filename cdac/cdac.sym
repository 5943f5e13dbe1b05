v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -110 90 -110 {}
L 4 90 -110 90 110 {}
L 4 90 110 -90 110 {}
L 4 -90 110 -90 -110 {}
B 5 107.5 -22.5 112.5 -17.5 {name=top dir=inout}
L 4 90 -20 110 -20 {}
T {top} 85 -26 0 1 0.2 0.2 {}
B 5 107.5 17.5 112.5 22.5 {name=topl dir=inout}
L 4 90 20 110 20 {}
T {topl} 85 14 0 1 0.2 0.2 {}
B 5 -112.5 -82.5 -107.5 -77.5 {name=b7 dir=in}
L 4 -110 -80 -90 -80 {}
T {b7} -85 -86 0 0 0.2 0.2 {}
B 5 -112.5 -62.5 -107.5 -57.5 {name=b6 dir=in}
L 4 -110 -60 -90 -60 {}
T {b6} -85 -66 0 0 0.2 0.2 {}
B 5 -112.5 -42.5 -107.5 -37.5 {name=b5 dir=in}
L 4 -110 -40 -90 -40 {}
T {b5} -85 -46 0 0 0.2 0.2 {}
B 5 -112.5 -22.5 -107.5 -17.5 {name=b4 dir=in}
L 4 -110 -20 -90 -20 {}
T {b4} -85 -26 0 0 0.2 0.2 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=b3 dir=in}
L 4 -110 0 -90 0 {}
T {b3} -85 -6 0 0 0.2 0.2 {}
B 5 -112.5 17.5 -107.5 22.5 {name=b2 dir=in}
L 4 -110 20 -90 20 {}
T {b2} -85 14 0 0 0.2 0.2 {}
B 5 -112.5 37.5 -107.5 42.5 {name=b1 dir=in}
L 4 -110 40 -90 40 {}
T {b1} -85 34 0 0 0.2 0.2 {}
B 5 -112.5 57.5 -107.5 62.5 {name=b0 dir=in}
L 4 -110 60 -90 60 {}
T {b0} -85 54 0 0 0.2 0.2 {}
B 5 -112.5 77.5 -107.5 82.5 {name=bterm dir=in}
L 4 -110 80 -90 80 {}
T {bterm} -85 74 0 0 0.2 0.2 {}
B 5 -2.5 127.5 2.5 132.5 {name=vssa dir=inout}
L 4 0 130 0 110 {}
T {vssa} 5 94 0 0 0.2 0.2 {}
T {@symname} -90 -140 0 0 0.3 0.3 {}
T {@name} 90 -140 0 1 0.3 0.3 {}
