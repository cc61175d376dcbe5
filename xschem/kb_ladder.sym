v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vrlp dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vrln dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=pd dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=t3 dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=t5 dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=t7 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=t9 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=t11 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=t13 dir=out}
B 5 -82.5 77.5 -77.5 82.5 {name=vdd dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 125 0 0 0.2 0.2 {}
