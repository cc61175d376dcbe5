v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -840 120 -840 {}
L 4 -120 860 120 860 {}
L 4 -120 -840 -120 860 {}
L 4 120 -840 120 860 {}
B 5 -142.5 -822.5 -137.5 -817.5 {name=ckp dir=in}
L 4 -140 -820 -120 -820 {}
T {ckp} -115 -826 0 0 0.15 0.15 {}
B 5 -142.5 -802.5 -137.5 -797.5 {name=strobe dir=in}
L 4 -140 -800 -120 -800 {}
T {strobe} -115 -806 0 0 0.15 0.15 {}
B 5 -142.5 -782.5 -137.5 -777.5 {name=run dir=in}
L 4 -140 -780 -120 -780 {}
T {run} -115 -786 0 0 0.15 0.15 {}
B 5 -142.5 -762.5 -137.5 -757.5 {name=rstx dir=in}
L 4 -140 -760 -120 -760 {}
T {rstx} -115 -766 0 0 0.15 0.15 {}
B 5 -142.5 -742.5 -137.5 -737.5 {name=hldx dir=in}
L 4 -140 -740 -120 -740 {}
T {hldx} -115 -746 0 0 0.15 0.15 {}
B 5 -142.5 -722.5 -137.5 -717.5 {name=prcx dir=in}
L 4 -140 -720 -120 -720 {}
T {prcx} -115 -726 0 0 0.15 0.15 {}
B 5 -142.5 -702.5 -137.5 -697.5 {name=smpx dir=in}
L 4 -140 -700 -120 -700 {}
T {smpx} -115 -706 0 0 0.15 0.15 {}
B 5 -142.5 -682.5 -137.5 -677.5 {name=dpx1 dir=in}
L 4 -140 -680 -120 -680 {}
T {dpx1} -115 -686 0 0 0.15 0.15 {}
B 5 -142.5 -662.5 -137.5 -657.5 {name=dpx2 dir=in}
L 4 -140 -660 -120 -660 {}
T {dpx2} -115 -666 0 0 0.15 0.15 {}
B 5 -142.5 -642.5 -137.5 -637.5 {name=dpx3 dir=in}
L 4 -140 -640 -120 -640 {}
T {dpx3} -115 -646 0 0 0.15 0.15 {}
B 5 -142.5 -622.5 -137.5 -617.5 {name=dnx1 dir=in}
L 4 -140 -620 -120 -620 {}
T {dnx1} -115 -626 0 0 0.15 0.15 {}
B 5 -142.5 -602.5 -137.5 -597.5 {name=dnx2 dir=in}
L 4 -140 -600 -120 -600 {}
T {dnx2} -115 -606 0 0 0.15 0.15 {}
B 5 -142.5 -582.5 -137.5 -577.5 {name=dnx3 dir=in}
L 4 -140 -580 -120 -580 {}
T {dnx3} -115 -586 0 0 0.15 0.15 {}
B 5 -142.5 -562.5 -137.5 -557.5 {name=dzx1 dir=in}
L 4 -140 -560 -120 -560 {}
T {dzx1} -115 -566 0 0 0.15 0.15 {}
B 5 -142.5 -542.5 -137.5 -537.5 {name=dzx2 dir=in}
L 4 -140 -540 -120 -540 {}
T {dzx2} -115 -546 0 0 0.15 0.15 {}
B 5 -142.5 -522.5 -137.5 -517.5 {name=dzx3 dir=in}
L 4 -140 -520 -120 -520 {}
T {dzx3} -115 -526 0 0 0.15 0.15 {}
B 5 -142.5 -502.5 -137.5 -497.5 {name=rsty dir=in}
L 4 -140 -500 -120 -500 {}
T {rsty} -115 -506 0 0 0.15 0.15 {}
B 5 -142.5 -482.5 -137.5 -477.5 {name=hldy dir=in}
L 4 -140 -480 -120 -480 {}
T {hldy} -115 -486 0 0 0.15 0.15 {}
B 5 -142.5 -462.5 -137.5 -457.5 {name=prcy dir=in}
L 4 -140 -460 -120 -460 {}
T {prcy} -115 -466 0 0 0.15 0.15 {}
B 5 -142.5 -442.5 -137.5 -437.5 {name=smpy dir=in}
L 4 -140 -440 -120 -440 {}
T {smpy} -115 -446 0 0 0.15 0.15 {}
B 5 -142.5 -422.5 -137.5 -417.5 {name=dpy1 dir=in}
L 4 -140 -420 -120 -420 {}
T {dpy1} -115 -426 0 0 0.15 0.15 {}
B 5 -142.5 -402.5 -137.5 -397.5 {name=dpy2 dir=in}
L 4 -140 -400 -120 -400 {}
T {dpy2} -115 -406 0 0 0.15 0.15 {}
B 5 -142.5 -382.5 -137.5 -377.5 {name=dpy3 dir=in}
L 4 -140 -380 -120 -380 {}
T {dpy3} -115 -386 0 0 0.15 0.15 {}
B 5 -142.5 -362.5 -137.5 -357.5 {name=dny1 dir=in}
L 4 -140 -360 -120 -360 {}
T {dny1} -115 -366 0 0 0.15 0.15 {}
B 5 -142.5 -342.5 -137.5 -337.5 {name=dny2 dir=in}
L 4 -140 -340 -120 -340 {}
T {dny2} -115 -346 0 0 0.15 0.15 {}
B 5 -142.5 -322.5 -137.5 -317.5 {name=dny3 dir=in}
L 4 -140 -320 -120 -320 {}
T {dny3} -115 -326 0 0 0.15 0.15 {}
B 5 -142.5 -302.5 -137.5 -297.5 {name=dzy1 dir=in}
L 4 -140 -300 -120 -300 {}
T {dzy1} -115 -306 0 0 0.15 0.15 {}
B 5 -142.5 -282.5 -137.5 -277.5 {name=dzy2 dir=in}
L 4 -140 -280 -120 -280 {}
T {dzy2} -115 -286 0 0 0.15 0.15 {}
B 5 -142.5 -262.5 -137.5 -257.5 {name=dzy3 dir=in}
L 4 -140 -260 -120 -260 {}
T {dzy3} -115 -266 0 0 0.15 0.15 {}
B 5 -142.5 -242.5 -137.5 -237.5 {name=cm1 dir=in}
L 4 -140 -240 -120 -240 {}
T {cm1} -115 -246 0 0 0.15 0.15 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=cm2 dir=in}
L 4 -140 -220 -120 -220 {}
T {cm2} -115 -226 0 0 0.15 0.15 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=hcsx dir=in}
L 4 -140 -200 -120 -200 {}
T {hcsx} -115 -206 0 0 0.15 0.15 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=hcsy dir=in}
L 4 -140 -180 -120 -180 {}
T {hcsy} -115 -186 0 0 0.15 0.15 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=vref dir=in}
L 4 -140 -160 -120 -160 {}
T {vref} -115 -166 0 0 0.15 0.15 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=rstx_b dir=out}
L 4 -140 -140 -120 -140 {}
T {rstx_b} -115 -146 0 0 0.15 0.15 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=hldx_b dir=out}
L 4 -140 -120 -120 -120 {}
T {hldx_b} -115 -126 0 0 0.15 0.15 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=prcx_b dir=out}
L 4 -140 -100 -120 -100 {}
T {prcx_b} -115 -106 0 0 0.15 0.15 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=smpx_b dir=out}
L 4 -140 -80 -120 -80 {}
T {smpx_b} -115 -86 0 0 0.15 0.15 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=hldx_n dir=out}
L 4 -140 -60 -120 -60 {}
T {hldx_n} -115 -66 0 0 0.15 0.15 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=prcx_n dir=out}
L 4 -140 -40 -120 -40 {}
T {prcx_n} -115 -46 0 0 0.15 0.15 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=dpx1_n dir=out}
L 4 -140 -20 -120 -20 {}
T {dpx1_n} -115 -26 0 0 0.15 0.15 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=dpx2_n dir=out}
L 4 -140 0 -120 0 {}
T {dpx2_n} -115 -6 0 0 0.15 0.15 {}
B 5 -142.5 17.5 -137.5 22.5 {name=dpx3_n dir=out}
L 4 -140 20 -120 20 {}
T {dpx3_n} -115 14 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=dnx1_n dir=out}
L 4 -140 40 -120 40 {}
T {dnx1_n} -115 34 0 0 0.15 0.15 {}
B 5 -142.5 57.5 -137.5 62.5 {name=dnx2_n dir=out}
L 4 -140 60 -120 60 {}
T {dnx2_n} -115 54 0 0 0.15 0.15 {}
B 5 -142.5 77.5 -137.5 82.5 {name=dnx3_n dir=out}
L 4 -140 80 -120 80 {}
T {dnx3_n} -115 74 0 0 0.15 0.15 {}
B 5 -142.5 97.5 -137.5 102.5 {name=dpx1_v dir=out}
L 4 -140 100 -120 100 {}
T {dpx1_v} -115 94 0 0 0.15 0.15 {}
B 5 -142.5 117.5 -137.5 122.5 {name=dpx2_v dir=out}
L 4 -140 120 -120 120 {}
T {dpx2_v} -115 114 0 0 0.15 0.15 {}
B 5 -142.5 137.5 -137.5 142.5 {name=dpx3_v dir=out}
L 4 -140 140 -120 140 {}
T {dpx3_v} -115 134 0 0 0.15 0.15 {}
B 5 -142.5 157.5 -137.5 162.5 {name=dnx1_v dir=out}
L 4 -140 160 -120 160 {}
T {dnx1_v} -115 154 0 0 0.15 0.15 {}
B 5 -142.5 177.5 -137.5 182.5 {name=dnx2_v dir=out}
L 4 -140 180 -120 180 {}
T {dnx2_v} -115 174 0 0 0.15 0.15 {}
B 5 -142.5 197.5 -137.5 202.5 {name=dnx3_v dir=out}
L 4 -140 200 -120 200 {}
T {dnx3_v} -115 194 0 0 0.15 0.15 {}
B 5 -142.5 217.5 -137.5 222.5 {name=dzx1_b dir=out}
L 4 -140 220 -120 220 {}
T {dzx1_b} -115 214 0 0 0.15 0.15 {}
B 5 -142.5 237.5 -137.5 242.5 {name=dzx2_b dir=out}
L 4 -140 240 -120 240 {}
T {dzx2_b} -115 234 0 0 0.15 0.15 {}
B 5 -142.5 257.5 -137.5 262.5 {name=dzx3_b dir=out}
L 4 -140 260 -120 260 {}
T {dzx3_b} -115 254 0 0 0.15 0.15 {}
B 5 -142.5 277.5 -137.5 282.5 {name=rsty_b dir=out}
L 4 -140 280 -120 280 {}
T {rsty_b} -115 274 0 0 0.15 0.15 {}
B 5 -142.5 297.5 -137.5 302.5 {name=hldy_b dir=out}
L 4 -140 300 -120 300 {}
T {hldy_b} -115 294 0 0 0.15 0.15 {}
B 5 -142.5 317.5 -137.5 322.5 {name=prcy_b dir=out}
L 4 -140 320 -120 320 {}
T {prcy_b} -115 314 0 0 0.15 0.15 {}
B 5 -142.5 337.5 -137.5 342.5 {name=smpy_b dir=out}
L 4 -140 340 -120 340 {}
T {smpy_b} -115 334 0 0 0.15 0.15 {}
B 5 -142.5 357.5 -137.5 362.5 {name=hldy_n dir=out}
L 4 -140 360 -120 360 {}
T {hldy_n} -115 354 0 0 0.15 0.15 {}
B 5 -142.5 377.5 -137.5 382.5 {name=prcy_n dir=out}
L 4 -140 380 -120 380 {}
T {prcy_n} -115 374 0 0 0.15 0.15 {}
B 5 -142.5 397.5 -137.5 402.5 {name=dpy1_n dir=out}
L 4 -140 400 -120 400 {}
T {dpy1_n} -115 394 0 0 0.15 0.15 {}
B 5 -142.5 417.5 -137.5 422.5 {name=dpy2_n dir=out}
L 4 -140 420 -120 420 {}
T {dpy2_n} -115 414 0 0 0.15 0.15 {}
B 5 -142.5 437.5 -137.5 442.5 {name=dpy3_n dir=out}
L 4 -140 440 -120 440 {}
T {dpy3_n} -115 434 0 0 0.15 0.15 {}
B 5 -142.5 457.5 -137.5 462.5 {name=dny1_n dir=out}
L 4 -140 460 -120 460 {}
T {dny1_n} -115 454 0 0 0.15 0.15 {}
B 5 -142.5 477.5 -137.5 482.5 {name=dny2_n dir=out}
L 4 -140 480 -120 480 {}
T {dny2_n} -115 474 0 0 0.15 0.15 {}
B 5 -142.5 497.5 -137.5 502.5 {name=dny3_n dir=out}
L 4 -140 500 -120 500 {}
T {dny3_n} -115 494 0 0 0.15 0.15 {}
B 5 -142.5 517.5 -137.5 522.5 {name=dpy1_v dir=out}
L 4 -140 520 -120 520 {}
T {dpy1_v} -115 514 0 0 0.15 0.15 {}
B 5 -142.5 537.5 -137.5 542.5 {name=dpy2_v dir=out}
L 4 -140 540 -120 540 {}
T {dpy2_v} -115 534 0 0 0.15 0.15 {}
B 5 -142.5 557.5 -137.5 562.5 {name=dpy3_v dir=out}
L 4 -140 560 -120 560 {}
T {dpy3_v} -115 554 0 0 0.15 0.15 {}
B 5 -142.5 577.5 -137.5 582.5 {name=dny1_v dir=out}
L 4 -140 580 -120 580 {}
T {dny1_v} -115 574 0 0 0.15 0.15 {}
B 5 -142.5 597.5 -137.5 602.5 {name=dny2_v dir=out}
L 4 -140 600 -120 600 {}
T {dny2_v} -115 594 0 0 0.15 0.15 {}
B 5 -142.5 617.5 -137.5 622.5 {name=dny3_v dir=out}
L 4 -140 620 -120 620 {}
T {dny3_v} -115 614 0 0 0.15 0.15 {}
B 5 -142.5 637.5 -137.5 642.5 {name=dzy1_b dir=out}
L 4 -140 640 -120 640 {}
T {dzy1_b} -115 634 0 0 0.15 0.15 {}
B 5 -142.5 657.5 -137.5 662.5 {name=dzy2_b dir=out}
L 4 -140 660 -120 660 {}
T {dzy2_b} -115 654 0 0 0.15 0.15 {}
B 5 -142.5 677.5 -137.5 682.5 {name=dzy3_b dir=out}
L 4 -140 680 -120 680 {}
T {dzy3_b} -115 674 0 0 0.15 0.15 {}
B 5 -142.5 697.5 -137.5 702.5 {name=cm1_b dir=out}
L 4 -140 700 -120 700 {}
T {cm1_b} -115 694 0 0 0.15 0.15 {}
B 5 -142.5 717.5 -137.5 722.5 {name=cm2_b dir=out}
L 4 -140 720 -120 720 {}
T {cm2_b} -115 714 0 0 0.15 0.15 {}
B 5 -142.5 737.5 -137.5 742.5 {name=hcsx_b dir=out}
L 4 -140 740 -120 740 {}
T {hcsx_b} -115 734 0 0 0.15 0.15 {}
B 5 -142.5 757.5 -137.5 762.5 {name=hcsy_b dir=out}
L 4 -140 760 -120 760 {}
T {hcsy_b} -115 754 0 0 0.15 0.15 {}
B 5 -142.5 777.5 -137.5 782.5 {name=vbst dir=out}
L 4 -140 780 -120 780 {}
T {vbst} -115 774 0 0 0.15 0.15 {}
B 5 -142.5 797.5 -137.5 802.5 {name=vdd dir=inout}
L 4 -140 800 -120 800 {}
T {vdd} -115 794 0 0 0.15 0.15 {}
B 5 -142.5 817.5 -137.5 822.5 {name=vss dir=inout}
L 4 -140 820 -120 820 {}
T {vss} -115 814 0 0 0.15 0.15 {}
T {kb_boost} -110 -375 0 0 0.3 0.3 {}
T {@name} -110 355 0 0 0.2 0.2 {}
