v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 100 -110 100 110 {}
L 4 100 110 -100 110 {}
L 4 -100 110 -100 -110 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdda dir=inout}
L 4 0 -130 0 -110 {}
T {vdda} 5 -108 0 0 0.2 0.2 {}
B 5 -2.5 127.5 2.5 132.5 {name=vssa dir=inout}
L 4 0 130 0 110 {}
T {vssa} 5 94 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=inp dir=in}
L 4 -120 -90 -100 -90 {}
T {inp} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=inn dir=in}
L 4 -120 -70 -100 -70 {}
T {inn} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=ibias dir=in}
L 4 -120 -30 -100 -30 {}
T {ibias} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=rst dir=in}
L 4 -120 10 -100 10 {}
T {rst} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=rst_b dir=in}
L 4 -120 30 -100 30 {}
T {rst_b} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=eq dir=in}
L 4 -120 50 -100 50 {}
T {eq} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=eq_b dir=in}
L 4 -120 70 -100 70 {}
T {eq_b} -95 64 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
L 4 100 0 120 0 {}
T {out} 95 -6 0 1 0.2 0.2 {}
T {@symname} -100 -140 0 0 0.3 0.3 {}
T {@name} 100 -140 0 1 0.3 0.3 {}
