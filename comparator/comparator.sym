v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdda dir=inout}
L 4 0 -110 0 -90 {}
T {vdda} 5 -88 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=vssa dir=inout}
L 4 0 110 0 90 {}
T {vssa} 5 74 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=inp dir=in}
L 4 -120 -70 -100 -70 {}
T {inp} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=inn dir=in}
L 4 -120 -50 -100 -50 {}
T {inn} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=ibias dir=in}
L 4 -120 -30 -100 -30 {}
T {ibias} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=pre dir=in}
L 4 -120 -10 -100 -10 {}
T {pre} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=pre_b dir=in}
L 4 -120 10 -100 10 {}
T {pre_b} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=rst dir=in}
L 4 -120 30 -100 30 {}
T {rst} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=rst_b dir=in}
L 4 -120 50 -100 50 {}
T {rst_b} -95 44 0 0 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=out dir=out}
L 4 100 -70 120 -70 {}
T {out} 95 -76 0 1 0.2 0.2 {}
T {@symname} -100 -120 0 0 0.3 0.3 {}
T {@name} 100 -120 0 1 0.3 0.3 {}
