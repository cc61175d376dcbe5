v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -290 130 -290 {}
L 4 -130 290 130 290 {}
L 4 -130 -290 -130 290 {}
L 4 130 -290 130 290 {}
B 5 -152.5 -272.5 -147.5 -267.5 {name=bcsxp dir=inout}
L 4 -150 -270 -130 -270 {}
T {bcsxp} -125 -276 0 0 0.15 0.15 {}
B 5 -152.5 -252.5 -147.5 -247.5 {name=bcsxn dir=inout}
L 4 -150 -250 -130 -250 {}
T {bcsxn} -125 -256 0 0 0.15 0.15 {}
B 5 -152.5 -232.5 -147.5 -227.5 {name=bcsyp dir=inout}
L 4 -150 -230 -130 -230 {}
T {bcsyp} -125 -236 0 0 0.15 0.15 {}
B 5 -152.5 -212.5 -147.5 -207.5 {name=bcsyn dir=inout}
L 4 -150 -210 -130 -210 {}
T {bcsyn} -125 -216 0 0 0.15 0.15 {}
B 5 -152.5 -192.5 -147.5 -187.5 {name=sxp dir=inout}
L 4 -150 -190 -130 -190 {}
T {sxp} -125 -196 0 0 0.15 0.15 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=sxn dir=inout}
L 4 -150 -170 -130 -170 {}
T {sxn} -125 -176 0 0 0.15 0.15 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=syp dir=inout}
L 4 -150 -150 -130 -150 {}
T {syp} -125 -156 0 0 0.15 0.15 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=syn dir=inout}
L 4 -150 -130 -130 -130 {}
T {syn} -125 -136 0 0 0.15 0.15 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=voutp dir=inout}
L 4 -150 -110 -130 -110 {}
T {voutp} -125 -116 0 0 0.15 0.15 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=voutn dir=inout}
L 4 -150 -90 -130 -90 {}
T {voutn} -125 -96 0 0 0.15 0.15 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=vrefp dir=in}
L 4 -150 -70 -130 -70 {}
T {vrefp} -125 -76 0 0 0.15 0.15 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=vrefn dir=in}
L 4 -150 -50 -130 -50 {}
T {vrefn} -125 -56 0 0 0.15 0.15 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=vcm dir=in}
L 4 -150 -30 -130 -30 {}
T {vcm} -125 -36 0 0 0.15 0.15 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=vcmi dir=in}
L 4 -150 -10 -130 -10 {}
T {vcmi} -125 -16 0 0 0.15 0.15 {}
B 5 147.5 -272.5 152.5 -267.5 {name=rstx_b dir=in}
L 4 130 -270 150 -270 {}
T {rstx_b} 125 -276 0 1 0.15 0.15 {}
B 5 147.5 -252.5 152.5 -247.5 {name=hldx_b dir=in}
L 4 130 -250 150 -250 {}
T {hldx_b} 125 -256 0 1 0.15 0.15 {}
B 5 147.5 -232.5 152.5 -227.5 {name=prcx_b dir=in}
L 4 130 -230 150 -230 {}
T {prcx_b} 125 -236 0 1 0.15 0.15 {}
B 5 147.5 -212.5 152.5 -207.5 {name=smpx_b dir=in}
L 4 130 -210 150 -210 {}
T {smpx_b} 125 -216 0 1 0.15 0.15 {}
B 5 147.5 -192.5 152.5 -187.5 {name=dpx1_b dir=in}
L 4 130 -190 150 -190 {}
T {dpx1_b} 125 -196 0 1 0.15 0.15 {}
B 5 147.5 -172.5 152.5 -167.5 {name=dpx2_b dir=in}
L 4 130 -170 150 -170 {}
T {dpx2_b} 125 -176 0 1 0.15 0.15 {}
B 5 147.5 -152.5 152.5 -147.5 {name=dpx3_b dir=in}
L 4 130 -150 150 -150 {}
T {dpx3_b} 125 -156 0 1 0.15 0.15 {}
B 5 147.5 -132.5 152.5 -127.5 {name=dnx1_b dir=in}
L 4 130 -130 150 -130 {}
T {dnx1_b} 125 -136 0 1 0.15 0.15 {}
B 5 147.5 -112.5 152.5 -107.5 {name=dnx2_b dir=in}
L 4 130 -110 150 -110 {}
T {dnx2_b} 125 -116 0 1 0.15 0.15 {}
B 5 147.5 -92.5 152.5 -87.5 {name=dnx3_b dir=in}
L 4 130 -90 150 -90 {}
T {dnx3_b} 125 -96 0 1 0.15 0.15 {}
B 5 147.5 -72.5 152.5 -67.5 {name=dzx1_b dir=in}
L 4 130 -70 150 -70 {}
T {dzx1_b} 125 -76 0 1 0.15 0.15 {}
B 5 147.5 -52.5 152.5 -47.5 {name=dzx2_b dir=in}
L 4 130 -50 150 -50 {}
T {dzx2_b} 125 -56 0 1 0.15 0.15 {}
B 5 147.5 -32.5 152.5 -27.5 {name=dzx3_b dir=in}
L 4 130 -30 150 -30 {}
T {dzx3_b} 125 -36 0 1 0.15 0.15 {}
B 5 147.5 -12.5 152.5 -7.5 {name=rsty_b dir=in}
L 4 130 -10 150 -10 {}
T {rsty_b} 125 -16 0 1 0.15 0.15 {}
B 5 147.5 7.5 152.5 12.5 {name=hldy_b dir=in}
L 4 130 10 150 10 {}
T {hldy_b} 125 4 0 1 0.15 0.15 {}
B 5 147.5 27.5 152.5 32.5 {name=prcy_b dir=in}
L 4 130 30 150 30 {}
T {prcy_b} 125 24 0 1 0.15 0.15 {}
B 5 147.5 47.5 152.5 52.5 {name=smpy_b dir=in}
L 4 130 50 150 50 {}
T {smpy_b} 125 44 0 1 0.15 0.15 {}
B 5 147.5 67.5 152.5 72.5 {name=dpy1_b dir=in}
L 4 130 70 150 70 {}
T {dpy1_b} 125 64 0 1 0.15 0.15 {}
B 5 147.5 87.5 152.5 92.5 {name=dpy2_b dir=in}
L 4 130 90 150 90 {}
T {dpy2_b} 125 84 0 1 0.15 0.15 {}
B 5 147.5 107.5 152.5 112.5 {name=dpy3_b dir=in}
L 4 130 110 150 110 {}
T {dpy3_b} 125 104 0 1 0.15 0.15 {}
B 5 147.5 127.5 152.5 132.5 {name=dny1_b dir=in}
L 4 130 130 150 130 {}
T {dny1_b} 125 124 0 1 0.15 0.15 {}
B 5 147.5 147.5 152.5 152.5 {name=dny2_b dir=in}
L 4 130 150 150 150 {}
T {dny2_b} 125 144 0 1 0.15 0.15 {}
B 5 147.5 167.5 152.5 172.5 {name=dny3_b dir=in}
L 4 130 170 150 170 {}
T {dny3_b} 125 164 0 1 0.15 0.15 {}
B 5 147.5 187.5 152.5 192.5 {name=dzy1_b dir=in}
L 4 130 190 150 190 {}
T {dzy1_b} 125 184 0 1 0.15 0.15 {}
B 5 147.5 207.5 152.5 212.5 {name=dzy2_b dir=in}
L 4 130 210 150 210 {}
T {dzy2_b} 125 204 0 1 0.15 0.15 {}
B 5 147.5 227.5 152.5 232.5 {name=dzy3_b dir=in}
L 4 130 230 150 230 {}
T {dzy3_b} 125 224 0 1 0.15 0.15 {}
B 5 147.5 247.5 152.5 252.5 {name=hcsx_b dir=in}
L 4 130 250 150 250 {}
T {hcsx_b} 125 244 0 1 0.15 0.15 {}
B 5 147.5 267.5 152.5 272.5 {name=hcsy_b dir=in}
L 4 130 270 150 270 {}
T {hcsy_b} 125 264 0 1 0.15 0.15 {}
B 5 -152.5 7.5 -147.5 12.5 {name=vss dir=inout}
L 4 -150 10 -130 10 {}
T {vss} -125 4 0 0 0.15 0.15 {}
T {kb_banks} -120 -315 0 0 0.3 0.3 {}
T {@name} -120 295 0 0 0.2 0.2 {}
