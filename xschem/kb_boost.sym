v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -350 120 -350 {}
L 4 -120 350 120 350 {}
L 4 -120 -350 -120 350 {}
L 4 120 -350 120 350 {}
B 5 -142.5 -332.5 -137.5 -327.5 {name=ckp dir=in}
L 4 -140 -330 -120 -330 {}
T {ckp} -115 -336 0 0 0.15 0.15 {}
B 5 -142.5 -312.5 -137.5 -307.5 {name=run dir=in}
L 4 -140 -310 -120 -310 {}
T {run} -115 -316 0 0 0.15 0.15 {}
B 5 -142.5 -292.5 -137.5 -287.5 {name=rstx dir=in}
L 4 -140 -290 -120 -290 {}
T {rstx} -115 -296 0 0 0.15 0.15 {}
B 5 -142.5 -272.5 -137.5 -267.5 {name=hldx dir=in}
L 4 -140 -270 -120 -270 {}
T {hldx} -115 -276 0 0 0.15 0.15 {}
B 5 -142.5 -252.5 -137.5 -247.5 {name=prcx dir=in}
L 4 -140 -250 -120 -250 {}
T {prcx} -115 -256 0 0 0.15 0.15 {}
B 5 -142.5 -232.5 -137.5 -227.5 {name=smpx dir=in}
L 4 -140 -230 -120 -230 {}
T {smpx} -115 -236 0 0 0.15 0.15 {}
B 5 -142.5 -212.5 -137.5 -207.5 {name=dpx1 dir=in}
L 4 -140 -210 -120 -210 {}
T {dpx1} -115 -216 0 0 0.15 0.15 {}
B 5 -142.5 -192.5 -137.5 -187.5 {name=dpx2 dir=in}
L 4 -140 -190 -120 -190 {}
T {dpx2} -115 -196 0 0 0.15 0.15 {}
B 5 -142.5 -172.5 -137.5 -167.5 {name=dpx3 dir=in}
L 4 -140 -170 -120 -170 {}
T {dpx3} -115 -176 0 0 0.15 0.15 {}
B 5 -142.5 -152.5 -137.5 -147.5 {name=dnx1 dir=in}
L 4 -140 -150 -120 -150 {}
T {dnx1} -115 -156 0 0 0.15 0.15 {}
B 5 -142.5 -132.5 -137.5 -127.5 {name=dnx2 dir=in}
L 4 -140 -130 -120 -130 {}
T {dnx2} -115 -136 0 0 0.15 0.15 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=dnx3 dir=in}
L 4 -140 -110 -120 -110 {}
T {dnx3} -115 -116 0 0 0.15 0.15 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=dzx1 dir=in}
L 4 -140 -90 -120 -90 {}
T {dzx1} -115 -96 0 0 0.15 0.15 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=dzx2 dir=in}
L 4 -140 -70 -120 -70 {}
T {dzx2} -115 -76 0 0 0.15 0.15 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=dzx3 dir=in}
L 4 -140 -50 -120 -50 {}
T {dzx3} -115 -56 0 0 0.15 0.15 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=rsty dir=in}
L 4 -140 -30 -120 -30 {}
T {rsty} -115 -36 0 0 0.15 0.15 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=hldy dir=in}
L 4 -140 -10 -120 -10 {}
T {hldy} -115 -16 0 0 0.15 0.15 {}
B 5 -142.5 7.5 -137.5 12.5 {name=prcy dir=in}
L 4 -140 10 -120 10 {}
T {prcy} -115 4 0 0 0.15 0.15 {}
B 5 -142.5 27.5 -137.5 32.5 {name=smpy dir=in}
L 4 -140 30 -120 30 {}
T {smpy} -115 24 0 0 0.15 0.15 {}
B 5 -142.5 47.5 -137.5 52.5 {name=dpy1 dir=in}
L 4 -140 50 -120 50 {}
T {dpy1} -115 44 0 0 0.15 0.15 {}
B 5 -142.5 67.5 -137.5 72.5 {name=dpy2 dir=in}
L 4 -140 70 -120 70 {}
T {dpy2} -115 64 0 0 0.15 0.15 {}
B 5 -142.5 87.5 -137.5 92.5 {name=dpy3 dir=in}
L 4 -140 90 -120 90 {}
T {dpy3} -115 84 0 0 0.15 0.15 {}
B 5 -142.5 107.5 -137.5 112.5 {name=dny1 dir=in}
L 4 -140 110 -120 110 {}
T {dny1} -115 104 0 0 0.15 0.15 {}
B 5 -142.5 127.5 -137.5 132.5 {name=dny2 dir=in}
L 4 -140 130 -120 130 {}
T {dny2} -115 124 0 0 0.15 0.15 {}
B 5 -142.5 147.5 -137.5 152.5 {name=dny3 dir=in}
L 4 -140 150 -120 150 {}
T {dny3} -115 144 0 0 0.15 0.15 {}
B 5 -142.5 167.5 -137.5 172.5 {name=dzy1 dir=in}
L 4 -140 170 -120 170 {}
T {dzy1} -115 164 0 0 0.15 0.15 {}
B 5 -142.5 187.5 -137.5 192.5 {name=dzy2 dir=in}
L 4 -140 190 -120 190 {}
T {dzy2} -115 184 0 0 0.15 0.15 {}
B 5 -142.5 207.5 -137.5 212.5 {name=dzy3 dir=in}
L 4 -140 210 -120 210 {}
T {dzy3} -115 204 0 0 0.15 0.15 {}
B 5 -142.5 227.5 -137.5 232.5 {name=cm1 dir=in}
L 4 -140 230 -120 230 {}
T {cm1} -115 224 0 0 0.15 0.15 {}
B 5 -142.5 247.5 -137.5 252.5 {name=cm2 dir=in}
L 4 -140 250 -120 250 {}
T {cm2} -115 244 0 0 0.15 0.15 {}
B 5 -142.5 267.5 -137.5 272.5 {name=hcsx dir=in}
L 4 -140 270 -120 270 {}
T {hcsx} -115 264 0 0 0.15 0.15 {}
B 5 -142.5 287.5 -137.5 292.5 {name=hcsy dir=in}
L 4 -140 290 -120 290 {}
T {hcsy} -115 284 0 0 0.15 0.15 {}
B 5 137.5 -332.5 142.5 -327.5 {name=rstx_b dir=out}
L 4 120 -330 140 -330 {}
T {rstx_b} 115 -336 0 1 0.15 0.15 {}
B 5 137.5 -312.5 142.5 -307.5 {name=hldx_b dir=out}
L 4 120 -310 140 -310 {}
T {hldx_b} 115 -316 0 1 0.15 0.15 {}
B 5 137.5 -292.5 142.5 -287.5 {name=prcx_b dir=out}
L 4 120 -290 140 -290 {}
T {prcx_b} 115 -296 0 1 0.15 0.15 {}
B 5 137.5 -272.5 142.5 -267.5 {name=smpx_b dir=out}
L 4 120 -270 140 -270 {}
T {smpx_b} 115 -276 0 1 0.15 0.15 {}
B 5 137.5 -252.5 142.5 -247.5 {name=dpx1_b dir=out}
L 4 120 -250 140 -250 {}
T {dpx1_b} 115 -256 0 1 0.15 0.15 {}
B 5 137.5 -232.5 142.5 -227.5 {name=dpx2_b dir=out}
L 4 120 -230 140 -230 {}
T {dpx2_b} 115 -236 0 1 0.15 0.15 {}
B 5 137.5 -212.5 142.5 -207.5 {name=dpx3_b dir=out}
L 4 120 -210 140 -210 {}
T {dpx3_b} 115 -216 0 1 0.15 0.15 {}
B 5 137.5 -192.5 142.5 -187.5 {name=dnx1_b dir=out}
L 4 120 -190 140 -190 {}
T {dnx1_b} 115 -196 0 1 0.15 0.15 {}
B 5 137.5 -172.5 142.5 -167.5 {name=dnx2_b dir=out}
L 4 120 -170 140 -170 {}
T {dnx2_b} 115 -176 0 1 0.15 0.15 {}
B 5 137.5 -152.5 142.5 -147.5 {name=dnx3_b dir=out}
L 4 120 -150 140 -150 {}
T {dnx3_b} 115 -156 0 1 0.15 0.15 {}
B 5 137.5 -132.5 142.5 -127.5 {name=dzx1_b dir=out}
L 4 120 -130 140 -130 {}
T {dzx1_b} 115 -136 0 1 0.15 0.15 {}
B 5 137.5 -112.5 142.5 -107.5 {name=dzx2_b dir=out}
L 4 120 -110 140 -110 {}
T {dzx2_b} 115 -116 0 1 0.15 0.15 {}
B 5 137.5 -92.5 142.5 -87.5 {name=dzx3_b dir=out}
L 4 120 -90 140 -90 {}
T {dzx3_b} 115 -96 0 1 0.15 0.15 {}
B 5 137.5 -72.5 142.5 -67.5 {name=rsty_b dir=out}
L 4 120 -70 140 -70 {}
T {rsty_b} 115 -76 0 1 0.15 0.15 {}
B 5 137.5 -52.5 142.5 -47.5 {name=hldy_b dir=out}
L 4 120 -50 140 -50 {}
T {hldy_b} 115 -56 0 1 0.15 0.15 {}
B 5 137.5 -32.5 142.5 -27.5 {name=prcy_b dir=out}
L 4 120 -30 140 -30 {}
T {prcy_b} 115 -36 0 1 0.15 0.15 {}
B 5 137.5 -12.5 142.5 -7.5 {name=smpy_b dir=out}
L 4 120 -10 140 -10 {}
T {smpy_b} 115 -16 0 1 0.15 0.15 {}
B 5 137.5 7.5 142.5 12.5 {name=dpy1_b dir=out}
L 4 120 10 140 10 {}
T {dpy1_b} 115 4 0 1 0.15 0.15 {}
B 5 137.5 27.5 142.5 32.5 {name=dpy2_b dir=out}
L 4 120 30 140 30 {}
T {dpy2_b} 115 24 0 1 0.15 0.15 {}
B 5 137.5 47.5 142.5 52.5 {name=dpy3_b dir=out}
L 4 120 50 140 50 {}
T {dpy3_b} 115 44 0 1 0.15 0.15 {}
B 5 137.5 67.5 142.5 72.5 {name=dny1_b dir=out}
L 4 120 70 140 70 {}
T {dny1_b} 115 64 0 1 0.15 0.15 {}
B 5 137.5 87.5 142.5 92.5 {name=dny2_b dir=out}
L 4 120 90 140 90 {}
T {dny2_b} 115 84 0 1 0.15 0.15 {}
B 5 137.5 107.5 142.5 112.5 {name=dny3_b dir=out}
L 4 120 110 140 110 {}
T {dny3_b} 115 104 0 1 0.15 0.15 {}
B 5 137.5 127.5 142.5 132.5 {name=dzy1_b dir=out}
L 4 120 130 140 130 {}
T {dzy1_b} 115 124 0 1 0.15 0.15 {}
B 5 137.5 147.5 142.5 152.5 {name=dzy2_b dir=out}
L 4 120 150 140 150 {}
T {dzy2_b} 115 144 0 1 0.15 0.15 {}
B 5 137.5 167.5 142.5 172.5 {name=dzy3_b dir=out}
L 4 120 170 140 170 {}
T {dzy3_b} 115 164 0 1 0.15 0.15 {}
B 5 137.5 187.5 142.5 192.5 {name=cm1_b dir=out}
L 4 120 190 140 190 {}
T {cm1_b} 115 184 0 1 0.15 0.15 {}
B 5 137.5 207.5 142.5 212.5 {name=cm2_b dir=out}
L 4 120 210 140 210 {}
T {cm2_b} 115 204 0 1 0.15 0.15 {}
B 5 137.5 227.5 142.5 232.5 {name=hcsx_b dir=out}
L 4 120 230 140 230 {}
T {hcsx_b} 115 224 0 1 0.15 0.15 {}
B 5 137.5 247.5 142.5 252.5 {name=hcsy_b dir=out}
L 4 120 250 140 250 {}
T {hcsy_b} 115 244 0 1 0.15 0.15 {}
B 5 137.5 267.5 142.5 272.5 {name=vbst dir=out}
L 4 120 270 140 270 {}
T {vbst} 115 264 0 1 0.15 0.15 {}
B 5 -142.5 307.5 -137.5 312.5 {name=vdd dir=inout}
L 4 -140 310 -120 310 {}
T {vdd} -115 304 0 0 0.15 0.15 {}
B 5 -142.5 327.5 -137.5 332.5 {name=vss dir=inout}
L 4 -140 330 -120 330 {}
T {vss} -115 324 0 0 0.15 0.15 {}
T {kb_boost} -110 -375 0 0 0.3 0.3 {}
T {@name} -110 355 0 0 0.2 0.2 {}
