v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 300 -100 300 -100 -20 {}
T {@symname} -40 -45 0 0 0.3 0.3 {}
T {@name} -40 -65 0 0 0.25 0.25 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=sxp dir=in}
L 4 -120 0 -100 0 {}
T {sxp} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=sxn dir=in}
L 4 -120 20 -100 20 {}
T {sxn} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=syp dir=in}
L 4 -120 40 -100 40 {}
T {syp} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=syn dir=in}
L 4 -120 60 -100 60 {}
T {syn} -95 54 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=voutp dir=out}
L 4 100 0 120 0 {}
T {voutp} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=voutn dir=out}
L 4 100 20 120 20 {}
T {voutn} 95 14 0 1 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vcm dir=in}
L 4 -120 80 -100 80 {}
T {vcm} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vcmi dir=in}
L 4 -120 100 -100 100 {}
T {vcmi} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=ibias dir=in}
L 4 -120 120 -100 120 {}
T {ibias} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=tx dir=in}
L 4 -120 140 -100 140 {}
T {tx} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=ty dir=in}
L 4 -120 160 -100 160 {}
T {ty} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=ext dir=in}
L 4 -120 180 -100 180 {}
T {ext} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=pd dir=in}
L 4 -120 200 -100 200 {}
T {pd} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=park dir=in}
L 4 -120 220 -100 220 {}
T {park} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=cm1_b dir=in}
L 4 -120 240 -100 240 {}
T {cm1_b} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=cm2_b dir=in}
L 4 -120 260 -100 260 {}
T {cm2_b} -95 254 0 0 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
L 4 100 40 120 40 {}
T {vdd} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 4 100 60 120 60 {}
T {vss} 95 54 0 1 0.15 0.15 {}
