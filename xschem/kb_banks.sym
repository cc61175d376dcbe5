v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -620 130 -620 {}
L 4 -130 620 130 620 {}
L 4 -130 -620 -130 620 {}
L 4 130 -620 130 620 {}
B 5 -152.5 -602.5 -147.5 -597.5 {name=bcsxp dir=inout}
L 4 -150 -600 -130 -600 {}
T {bcsxp} -125 -606 0 0 0.15 0.15 {}
B 5 -152.5 -582.5 -147.5 -577.5 {name=bcsxn dir=inout}
L 4 -150 -580 -130 -580 {}
T {bcsxn} -125 -586 0 0 0.15 0.15 {}
B 5 -152.5 -562.5 -147.5 -557.5 {name=bcsyp dir=inout}
L 4 -150 -560 -130 -560 {}
T {bcsyp} -125 -566 0 0 0.15 0.15 {}
B 5 -152.5 -542.5 -147.5 -537.5 {name=bcsyn dir=inout}
L 4 -150 -540 -130 -540 {}
T {bcsyn} -125 -546 0 0 0.15 0.15 {}
B 5 -152.5 -522.5 -147.5 -517.5 {name=sxp dir=inout}
L 4 -150 -520 -130 -520 {}
T {sxp} -125 -526 0 0 0.15 0.15 {}
B 5 -152.5 -502.5 -147.5 -497.5 {name=sxn dir=inout}
L 4 -150 -500 -130 -500 {}
T {sxn} -125 -506 0 0 0.15 0.15 {}
B 5 -152.5 -482.5 -147.5 -477.5 {name=syp dir=inout}
L 4 -150 -480 -130 -480 {}
T {syp} -125 -486 0 0 0.15 0.15 {}
B 5 -152.5 -462.5 -147.5 -457.5 {name=syn dir=inout}
L 4 -150 -460 -130 -460 {}
T {syn} -125 -466 0 0 0.15 0.15 {}
B 5 -152.5 -442.5 -147.5 -437.5 {name=voutp dir=inout}
L 4 -150 -440 -130 -440 {}
T {voutp} -125 -446 0 0 0.15 0.15 {}
B 5 -152.5 -422.5 -147.5 -417.5 {name=voutn dir=inout}
L 4 -150 -420 -130 -420 {}
T {voutn} -125 -426 0 0 0.15 0.15 {}
B 5 -152.5 -402.5 -147.5 -397.5 {name=vrefp dir=in}
L 4 -150 -400 -130 -400 {}
T {vrefp} -125 -406 0 0 0.15 0.15 {}
B 5 -152.5 -382.5 -147.5 -377.5 {name=vrefn dir=in}
L 4 -150 -380 -130 -380 {}
T {vrefn} -125 -386 0 0 0.15 0.15 {}
B 5 -152.5 -362.5 -147.5 -357.5 {name=vcm dir=in}
L 4 -150 -360 -130 -360 {}
T {vcm} -125 -366 0 0 0.15 0.15 {}
B 5 -152.5 -342.5 -147.5 -337.5 {name=vcmi dir=in}
L 4 -150 -340 -130 -340 {}
T {vcmi} -125 -346 0 0 0.15 0.15 {}
B 5 -152.5 -322.5 -147.5 -317.5 {name=rstx_b dir=in}
L 4 -150 -320 -130 -320 {}
T {rstx_b} -125 -326 0 0 0.15 0.15 {}
B 5 -152.5 -302.5 -147.5 -297.5 {name=hldx_b dir=in}
L 4 -150 -300 -130 -300 {}
T {hldx_b} -125 -306 0 0 0.15 0.15 {}
B 5 -152.5 -282.5 -147.5 -277.5 {name=prcx_b dir=in}
L 4 -150 -280 -130 -280 {}
T {prcx_b} -125 -286 0 0 0.15 0.15 {}
B 5 -152.5 -262.5 -147.5 -257.5 {name=smpx_b dir=in}
L 4 -150 -260 -130 -260 {}
T {smpx_b} -125 -266 0 0 0.15 0.15 {}
B 5 -152.5 -242.5 -147.5 -237.5 {name=hldx_n dir=in}
L 4 -150 -240 -130 -240 {}
T {hldx_n} -125 -246 0 0 0.15 0.15 {}
B 5 -152.5 -222.5 -147.5 -217.5 {name=prcx_n dir=in}
L 4 -150 -220 -130 -220 {}
T {prcx_n} -125 -226 0 0 0.15 0.15 {}
B 5 -152.5 -202.5 -147.5 -197.5 {name=dpx1_n dir=in}
L 4 -150 -200 -130 -200 {}
T {dpx1_n} -125 -206 0 0 0.15 0.15 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=dpx2_n dir=in}
L 4 -150 -180 -130 -180 {}
T {dpx2_n} -125 -186 0 0 0.15 0.15 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=dpx3_n dir=in}
L 4 -150 -160 -130 -160 {}
T {dpx3_n} -125 -166 0 0 0.15 0.15 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=dnx1_n dir=in}
L 4 -150 -140 -130 -140 {}
T {dnx1_n} -125 -146 0 0 0.15 0.15 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=dnx2_n dir=in}
L 4 -150 -120 -130 -120 {}
T {dnx2_n} -125 -126 0 0 0.15 0.15 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=dnx3_n dir=in}
L 4 -150 -100 -130 -100 {}
T {dnx3_n} -125 -106 0 0 0.15 0.15 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=dpx1_v dir=in}
L 4 -150 -80 -130 -80 {}
T {dpx1_v} -125 -86 0 0 0.15 0.15 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=dpx2_v dir=in}
L 4 -150 -60 -130 -60 {}
T {dpx2_v} -125 -66 0 0 0.15 0.15 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=dpx3_v dir=in}
L 4 -150 -40 -130 -40 {}
T {dpx3_v} -125 -46 0 0 0.15 0.15 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=dnx1_v dir=in}
L 4 -150 -20 -130 -20 {}
T {dnx1_v} -125 -26 0 0 0.15 0.15 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=dnx2_v dir=in}
L 4 -150 0 -130 0 {}
T {dnx2_v} -125 -6 0 0 0.15 0.15 {}
B 5 -152.5 17.5 -147.5 22.5 {name=dnx3_v dir=in}
L 4 -150 20 -130 20 {}
T {dnx3_v} -125 14 0 0 0.15 0.15 {}
B 5 -152.5 37.5 -147.5 42.5 {name=dzx1_b dir=in}
L 4 -150 40 -130 40 {}
T {dzx1_b} -125 34 0 0 0.15 0.15 {}
B 5 -152.5 57.5 -147.5 62.5 {name=dzx2_b dir=in}
L 4 -150 60 -130 60 {}
T {dzx2_b} -125 54 0 0 0.15 0.15 {}
B 5 -152.5 77.5 -147.5 82.5 {name=dzx3_b dir=in}
L 4 -150 80 -130 80 {}
T {dzx3_b} -125 74 0 0 0.15 0.15 {}
B 5 -152.5 97.5 -147.5 102.5 {name=rsty_b dir=in}
L 4 -150 100 -130 100 {}
T {rsty_b} -125 94 0 0 0.15 0.15 {}
B 5 -152.5 117.5 -147.5 122.5 {name=hldy_b dir=in}
L 4 -150 120 -130 120 {}
T {hldy_b} -125 114 0 0 0.15 0.15 {}
B 5 -152.5 137.5 -147.5 142.5 {name=prcy_b dir=in}
L 4 -150 140 -130 140 {}
T {prcy_b} -125 134 0 0 0.15 0.15 {}
B 5 -152.5 157.5 -147.5 162.5 {name=smpy_b dir=in}
L 4 -150 160 -130 160 {}
T {smpy_b} -125 154 0 0 0.15 0.15 {}
B 5 -152.5 177.5 -147.5 182.5 {name=hldy_n dir=in}
L 4 -150 180 -130 180 {}
T {hldy_n} -125 174 0 0 0.15 0.15 {}
B 5 -152.5 197.5 -147.5 202.5 {name=prcy_n dir=in}
L 4 -150 200 -130 200 {}
T {prcy_n} -125 194 0 0 0.15 0.15 {}
B 5 -152.5 217.5 -147.5 222.5 {name=dpy1_n dir=in}
L 4 -150 220 -130 220 {}
T {dpy1_n} -125 214 0 0 0.15 0.15 {}
B 5 -152.5 237.5 -147.5 242.5 {name=dpy2_n dir=in}
L 4 -150 240 -130 240 {}
T {dpy2_n} -125 234 0 0 0.15 0.15 {}
B 5 -152.5 257.5 -147.5 262.5 {name=dpy3_n dir=in}
L 4 -150 260 -130 260 {}
T {dpy3_n} -125 254 0 0 0.15 0.15 {}
B 5 -152.5 277.5 -147.5 282.5 {name=dny1_n dir=in}
L 4 -150 280 -130 280 {}
T {dny1_n} -125 274 0 0 0.15 0.15 {}
B 5 -152.5 297.5 -147.5 302.5 {name=dny2_n dir=in}
L 4 -150 300 -130 300 {}
T {dny2_n} -125 294 0 0 0.15 0.15 {}
B 5 -152.5 317.5 -147.5 322.5 {name=dny3_n dir=in}
L 4 -150 320 -130 320 {}
T {dny3_n} -125 314 0 0 0.15 0.15 {}
B 5 -152.5 337.5 -147.5 342.5 {name=dpy1_v dir=in}
L 4 -150 340 -130 340 {}
T {dpy1_v} -125 334 0 0 0.15 0.15 {}
B 5 -152.5 357.5 -147.5 362.5 {name=dpy2_v dir=in}
L 4 -150 360 -130 360 {}
T {dpy2_v} -125 354 0 0 0.15 0.15 {}
B 5 -152.5 377.5 -147.5 382.5 {name=dpy3_v dir=in}
L 4 -150 380 -130 380 {}
T {dpy3_v} -125 374 0 0 0.15 0.15 {}
B 5 -152.5 397.5 -147.5 402.5 {name=dny1_v dir=in}
L 4 -150 400 -130 400 {}
T {dny1_v} -125 394 0 0 0.15 0.15 {}
B 5 -152.5 417.5 -147.5 422.5 {name=dny2_v dir=in}
L 4 -150 420 -130 420 {}
T {dny2_v} -125 414 0 0 0.15 0.15 {}
B 5 -152.5 437.5 -147.5 442.5 {name=dny3_v dir=in}
L 4 -150 440 -130 440 {}
T {dny3_v} -125 434 0 0 0.15 0.15 {}
B 5 -152.5 457.5 -147.5 462.5 {name=dzy1_b dir=in}
L 4 -150 460 -130 460 {}
T {dzy1_b} -125 454 0 0 0.15 0.15 {}
B 5 -152.5 477.5 -147.5 482.5 {name=dzy2_b dir=in}
L 4 -150 480 -130 480 {}
T {dzy2_b} -125 474 0 0 0.15 0.15 {}
B 5 -152.5 497.5 -147.5 502.5 {name=dzy3_b dir=in}
L 4 -150 500 -130 500 {}
T {dzy3_b} -125 494 0 0 0.15 0.15 {}
B 5 -152.5 517.5 -147.5 522.5 {name=hcsx_b dir=in}
L 4 -150 520 -130 520 {}
T {hcsx_b} -125 514 0 0 0.15 0.15 {}
B 5 -152.5 537.5 -147.5 542.5 {name=hcsy_b dir=in}
L 4 -150 540 -130 540 {}
T {hcsy_b} -125 534 0 0 0.15 0.15 {}
B 5 -152.5 557.5 -147.5 562.5 {name=vdd dir=inout}
L 4 -150 560 -130 560 {}
T {vdd} -125 554 0 0 0.15 0.15 {}
B 5 -152.5 577.5 -147.5 582.5 {name=vss dir=inout}
L 4 -150 580 -130 580 {}
T {vss} -125 574 0 0 0.15 0.15 {}
T {kb_banks} -120 -315 0 0 0.3 0.3 {}
T {@name} -120 295 0 0 0.2 0.2 {}
