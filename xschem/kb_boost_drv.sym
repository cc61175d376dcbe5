v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wna=@wna wnb=@wnb wpa=@wpa wpb=@wpb wpo=@wpo wno=@wno ngo=@ngo"
template="name=x1 wna=1.5u wnb=1.5u wpa=0.6u wpb=0.4u wpo=1.5u wno=2u ngo=1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=in dir=in}
L 4 -100 -30 -80 -30 {}
T {in} -75 -36 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=out dir=out}
L 4 80 -30 100 -30 {}
T {out} 75 -36 0 1 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vbst dir=inout}
L 4 -100 -10 -80 -10 {}
T {vbst} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 4 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.15 0.15 {}
T {kb_boost_drv} -70 -75 0 0 0.3 0.3 {}
T {@name} -70 55 0 0 0.2 0.2 {}
