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
L 4 -80 500 80 500 {}
L 4 -80 -20 -80 500 {}
L 4 80 -20 80 500 {}
L 7 -100 0 -80 0 {}
T {clk} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 7 -100 20 -80 20 {}
T {run} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=run dir=in}
L 7 -100 40 -80 40 {}
T {ready} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ready dir=in}
L 7 80 0 100 0 {}
T {bank} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=bank dir=out}
L 7 80 20 100 20 {}
T {rstx} 75 14 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=rstx dir=out}
L 7 80 40 100 40 {}
T {rsty} 75 34 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=rsty dir=out}
L 7 80 60 100 60 {}
T {smpx} 75 54 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=smpx dir=out}
L 7 80 80 100 80 {}
T {smpy} 75 74 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=smpy dir=out}
L 7 80 100 100 100 {}
T {hldx} 75 94 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=hldx dir=out}
L 7 80 120 100 120 {}
T {hldy} 75 114 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=hldy dir=out}
L 7 80 140 100 140 {}
T {hcsx} 75 134 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=hcsx dir=out}
L 7 80 160 100 160 {}
T {hcsy} 75 154 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=hcsy dir=out}
L 7 80 180 100 180 {}
T {prcx} 75 174 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=prcx dir=out}
L 7 80 200 100 200 {}
T {prcy} 75 194 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=prcy dir=out}
L 7 80 220 100 220 {}
T {ampx} 75 214 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=ampx dir=out}
L 7 80 240 100 240 {}
T {ampy} 75 234 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=ampy dir=out}
L 7 80 260 100 260 {}
T {tx} 75 254 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=tx dir=out}
L 7 80 280 100 280 {}
T {ty} 75 274 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=ty dir=out}
L 7 80 300 100 300 {}
T {ext} 75 294 0 1 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=ext dir=out}
L 7 80 320 100 320 {}
T {lat} 75 314 0 1 0.15 0.15 {}
B 5 97.5 317.5 102.5 322.5 {name=lat dir=out}
L 7 80 340 100 340 {}
T {cm1} 75 334 0 1 0.15 0.15 {}
B 5 97.5 337.5 102.5 342.5 {name=cm1 dir=out}
L 7 80 360 100 360 {}
T {cm2} 75 354 0 1 0.15 0.15 {}
B 5 97.5 357.5 102.5 362.5 {name=cm2 dir=out}
L 7 80 380 100 380 {}
T {ckp} 75 374 0 1 0.15 0.15 {}
B 5 97.5 377.5 102.5 382.5 {name=ckp dir=out}
L 7 80 400 100 400 {}
T {strobe} 75 394 0 1 0.15 0.15 {}
B 5 97.5 397.5 102.5 402.5 {name=strobe dir=out}
L 7 80 420 100 420 {}
T {park} 75 414 0 1 0.15 0.15 {}
B 5 97.5 417.5 102.5 422.5 {name=park dir=out}
L 7 80 440 100 440 {}
T {ready_out} 75 434 0 1 0.15 0.15 {}
B 5 97.5 437.5 102.5 442.5 {name=ready_out dir=out}
L 7 80 460 100 460 {}
T {vddd} 75 454 0 1 0.15 0.15 {}
B 5 97.5 457.5 102.5 462.5 {name=vddd dir=inout}
L 7 80 480 100 480 {}
T {vss} 75 474 0 1 0.15 0.15 {}
B 5 97.5 477.5 102.5 482.5 {name=vss dir=inout}
T {kb_phases} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
