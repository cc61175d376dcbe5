v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ref dir=in}
L 4 -80 -40 -60 -40 {}
T {ref} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=fb dir=in}
L 4 -80 -20 -60 -20 {}
T {fb} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=nbias dir=in}
L 4 -80 0 -60 0 {}
T {nbias} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pd dir=in}
L 4 -80 20 -60 20 {}
T {pd} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
L 4 -80 40 -60 40 {}
T {vdd} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
L 4 -80 60 -60 60 {}
T {vss} -55 54 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=out}
L 4 60 -40 80 -40 {}
T {out} 55 -46 0 1 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
