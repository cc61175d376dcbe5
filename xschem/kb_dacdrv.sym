v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 440 80 440 {}
L 4 -80 -20 -80 440 {}
L 4 80 -20 80 440 {}
L 7 -100 0 -80 0 {}
T {op1} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=op1 dir=in}
L 7 -100 20 -80 20 {}
T {op2} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=op2 dir=in}
L 7 -100 40 -80 40 {}
T {op3} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=op3 dir=in}
L 7 -100 60 -80 60 {}
T {op4} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=op4 dir=in}
L 7 -100 80 -80 80 {}
T {op5} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=op5 dir=in}
L 7 -100 100 -80 100 {}
T {op6} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=op6 dir=in}
L 7 -100 120 -80 120 {}
T {on1} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=on1 dir=in}
L 7 -100 140 -80 140 {}
T {on2} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=on2 dir=in}
L 7 -100 160 -80 160 {}
T {on3} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=on3 dir=in}
L 7 -100 180 -80 180 {}
T {on4} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=on4 dir=in}
L 7 -100 200 -80 200 {}
T {on5} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=on5 dir=in}
L 7 -100 220 -80 220 {}
T {on6} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=on6 dir=in}
L 7 -100 240 -80 240 {}
T {ampx} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=ampx dir=in}
L 7 -100 260 -80 260 {}
T {ampy} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=ampy dir=in}
L 7 -100 280 -80 280 {}
T {smpx} -75 274 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=smpx dir=in}
L 7 -100 300 -80 300 {}
T {smpy} -75 294 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=smpy dir=in}
L 7 -100 320 -80 320 {}
T {clk} -75 314 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=clk dir=in}
L 7 80 0 100 0 {}
T {dpx1} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=dpx1 dir=out}
L 7 80 20 100 20 {}
T {dpx2} 75 14 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=dpx2 dir=out}
L 7 80 40 100 40 {}
T {dpx3} 75 34 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=dpx3 dir=out}
L 7 80 60 100 60 {}
T {dnx1} 75 54 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=dnx1 dir=out}
L 7 80 80 100 80 {}
T {dnx2} 75 74 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=dnx2 dir=out}
L 7 80 100 100 100 {}
T {dnx3} 75 94 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=dnx3 dir=out}
L 7 80 120 100 120 {}
T {dzx1} 75 114 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=dzx1 dir=out}
L 7 80 140 100 140 {}
T {dzx2} 75 134 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=dzx2 dir=out}
L 7 80 160 100 160 {}
T {dzx3} 75 154 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=dzx3 dir=out}
L 7 80 180 100 180 {}
T {dpy1} 75 174 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=dpy1 dir=out}
L 7 80 200 100 200 {}
T {dpy2} 75 194 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=dpy2 dir=out}
L 7 80 220 100 220 {}
T {dpy3} 75 214 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=dpy3 dir=out}
L 7 80 240 100 240 {}
T {dny1} 75 234 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=dny1 dir=out}
L 7 80 260 100 260 {}
T {dny2} 75 254 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=dny2 dir=out}
L 7 80 280 100 280 {}
T {dny3} 75 274 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=dny3 dir=out}
L 7 80 300 100 300 {}
T {dzy1} 75 294 0 1 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=dzy1 dir=out}
L 7 80 320 100 320 {}
T {dzy2} 75 314 0 1 0.15 0.15 {}
B 5 97.5 317.5 102.5 322.5 {name=dzy2 dir=out}
L 7 80 340 100 340 {}
T {dzy3} 75 334 0 1 0.15 0.15 {}
B 5 97.5 337.5 102.5 342.5 {name=dzy3 dir=out}
L 7 80 360 100 360 {}
T {pha} 75 354 0 1 0.15 0.15 {}
B 5 97.5 357.5 102.5 362.5 {name=pha dir=out}
L 7 80 380 100 380 {}
T {vddd} 75 374 0 1 0.15 0.15 {}
B 5 97.5 377.5 102.5 382.5 {name=vddd dir=inout}
L 7 80 400 100 400 {}
T {vss} 75 394 0 1 0.15 0.15 {}
B 5 97.5 397.5 102.5 402.5 {name=vss dir=inout}
T {kb_dacdrv} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
