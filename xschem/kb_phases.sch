v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -800 30 0 0 {name=p2 lab=run}
C {ipin.sym} -800 60 0 0 {name=p3 lab=ready}
C {opin.sym} -800 90 0 0 {name=p4 lab=bank}
C {opin.sym} -800 120 0 0 {name=p5 lab=rstx}
C {opin.sym} -800 150 0 0 {name=p6 lab=rsty}
C {opin.sym} -800 180 0 0 {name=p7 lab=smpx}
C {opin.sym} -800 210 0 0 {name=p8 lab=smpy}
C {opin.sym} -800 240 0 0 {name=p9 lab=hldx}
C {opin.sym} -800 270 0 0 {name=p10 lab=hldy}
C {opin.sym} -800 300 0 0 {name=p11 lab=hcsx}
C {opin.sym} -800 330 0 0 {name=p12 lab=hcsy}
C {opin.sym} -800 360 0 0 {name=p13 lab=prcx}
C {opin.sym} -800 390 0 0 {name=p14 lab=prcy}
C {opin.sym} -800 420 0 0 {name=p15 lab=ampx}
C {opin.sym} -800 450 0 0 {name=p16 lab=ampy}
C {opin.sym} -800 480 0 0 {name=p17 lab=tx}
C {opin.sym} -800 510 0 0 {name=p18 lab=ty}
C {opin.sym} -800 540 0 0 {name=p19 lab=ext}
C {opin.sym} -800 570 0 0 {name=p20 lab=lat}
C {opin.sym} -800 600 0 0 {name=p21 lab=cm1}
C {opin.sym} -800 630 0 0 {name=p22 lab=cm2}
C {opin.sym} -800 660 0 0 {name=p23 lab=ckp}
C {opin.sym} -800 690 0 0 {name=p28 lab=strobe}
C {opin.sym} -800 720 0 0 {name=p26 lab=park}
C {opin.sym} -800 750 0 0 {name=p27 lab=ready_out}
C {iopin.sym} -800 780 0 0 {name=p24 lab=vddd}
C {iopin.sym} -800 810 0 0 {name=p25 lab=vss}
T {CLOCK AND DIVIDER} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} -300 0 0 0 {name=x0 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -390 -10 0 0 {name=l26 lab=clk}
C {lab_pin.sym} -390 10 0 0 {name=l27 lab=run}
C {lab_pin.sym} -210 -10 0 1 {name=l28 lab=cg}
T {no clock inside while RUN is low} -340 70 0 0 0.2 0.2 {}
T {HOLD DELAY} -400 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -400 250 0 0 {name=x80 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 250 0 0 {name=l200 lab=cg}
C {lab_pin.sym} -360 250 0 1 {name=l201 lab=cg1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -400 330 0 0 {name=x81 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 330 0 0 {name=l202 lab=cg1}
C {lab_pin.sym} -360 330 0 1 {name=l203 lab=cg2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -400 410 0 0 {name=x82 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 410 0 0 {name=l204 lab=cg2}
C {lab_pin.sym} -360 410 0 1 {name=l205 lab=cg3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -400 490 0 0 {name=x83 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 490 0 0 {name=l206 lab=cg3}
C {lab_pin.sym} -360 490 0 1 {name=l207 lab=cgd}
T {PHA falls on the undelayed clock in kb_dacdrv. Every phase here
moves about 1.6 ns later at tt (1.2 ns at ff_hot), so the back end's
switch is open before anything in the stage moves the output.} -400 560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} -400 750 0 0 {name=x86 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -460 730 0 0 {name=l218 lab=cg}
C {lab_pin.sym} -460 770 0 0 {name=l219 lab=cg2}
C {lab_pin.sym} -340 750 0 1 {name=l220 lab=strobe}
T {Strobe of the booster's comparator, two cells long after each clock edge. It ends before ckp
and the phases move, so VBST has been quiet since the last delivery and switch edges.
Its input load delays every phase by about 60 ps.} -440 810 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 0 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l29 lab=cgd}
C {lab_pin.sym} 40 0 0 1 {name=l30 lab=c}
T {thirteen clock loads} -40 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=x2 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 -20 0 0 {name=l31 lab=c}
C {lab_pin.sym} 210 0 0 0 {name=l32 lab=bn}
C {lab_pin.sym} 210 20 0 0 {name=l33 lab=run}
C {lab_pin.sym} 390 -20 0 1 {name=l34 lab=b}
C {lab_pin.sym} 390 0 0 1 {name=l35 lab=bn}
T {divide by two} 260 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 200 0 0 {name=x3 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 180 0 0 {name=l36 lab=c}
C {lab_pin.sym} 210 200 0 0 {name=l37 lab=ready}
C {lab_pin.sym} 210 220 0 0 {name=l38 lab=run}
C {lab_pin.sym} 390 180 0 1 {name=l39 lab=rdy1}
C {lab_pin.sym} 390 200 0 1 {name=l40 lab=rdy1n}
T {ready retimed to CLK rise} 260 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 350 0 0 {name=x84 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 330 0 0 {name=l208 lab=c}
C {lab_pin.sym} 210 350 0 0 {name=l209 lab=rdy1}
C {lab_pin.sym} 210 370 0 0 {name=l210 lab=run}
C {lab_pin.sym} 390 330 0 1 {name=l211 lab=en}
C {lab_pin.sym} 390 350 0 1 {name=l212 lab=park}
T {READY comes about 1 ns before the delayed clock, so the first flop takes it on the edge that
launched it. park holds the op-amp until the first hold: unparked with both banks in reset,
its output common mode fell from 0.6 V to 0 V within 20 ns.} 260 420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 200 0 0 {name=x85 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 810 180 0 0 {name=l213 lab=c}
C {lab_pin.sym} 810 200 0 0 {name=l214 lab=rdy5}
C {lab_pin.sym} 810 220 0 0 {name=l215 lab=run}
C {lab_pin.sym} 990 180 0 1 {name=l216 lab=ready_out}
C {lab_pin.sym} 990 200 0 1 {name=l217 lab=ready_outn}
T {READY pin four periods after the park
release: the output common mode
settles from park over the first holds} 860 260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 600 0 0 0 {name=x4 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 0 0 0 {name=l41 lab=b}
C {lab_pin.sym} 640 0 0 1 {name=l42 lab=bank}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 200 0 0 {name=x5 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 180 0 0 {name=l43 lab=b}
C {lab_pin.sym} 540 220 0 0 {name=l44 lab=en}
C {lab_pin.sym} 660 200 0 1 {name=l45 lab=px}
T {bank X processed} 560 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 400 0 0 {name=x6 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 380 0 0 {name=l46 lab=bn}
C {lab_pin.sym} 540 420 0 0 {name=l47 lab=en}
C {lab_pin.sym} 660 400 0 1 {name=l48 lab=py}
T {SAMPLING EDGES} 0 2400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 300 2500 0 0 {name=x12 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 2480 0 0 {name=l49 lab=c}
C {lab_pin.sym} 210 2500 0 0 {name=l50 lab=b}
C {lab_pin.sym} 210 2520 0 0 {name=l51 lab=run}
C {lab_pin.sym} 390 2480 0 1 {name=l52 lab=bf}
T {b held across CLK rise} 260 2570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 2500 0 0 {name=x13 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 2500 0 0 {name=l53 lab=bf}
C {lab_pin.sym} 640 2500 0 1 {name=l54 lab=bfn}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 2500 0 0 {name=x14 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 2500 0 0 {name=l55 lab=c}
C {lab_pin.sym} 40 2500 0 1 {name=l56 lab=cs}
T {rst opens after amp falls} -40 2570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 900 2500 0 0 {name=x15 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 2460 0 0 {name=l57 lab=cs}
C {lab_pin.sym} 840 2500 0 0 {name=l58 lab=bfn}
C {lab_pin.sym} 840 2540 0 0 {name=l59 lab=en}
C {lab_pin.sym} 960 2500 0 1 {name=l60 lab=sx}
T {X samples until this CLK rise} 860 2570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 1200 2500 0 0 {name=x16 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1140 2460 0 0 {name=l61 lab=cs}
C {lab_pin.sym} 1140 2500 0 0 {name=l62 lab=bf}
C {lab_pin.sym} 1140 2540 0 0 {name=l63 lab=en}
C {lab_pin.sym} 1260 2500 0 1 {name=l64 lab=sy}
T {NON-OVERLAP WINDOWS} 0 500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 600 0 0 {name=x7 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 600 0 0 {name=l65 lab=c}
C {lab_pin.sym} 40 600 0 1 {name=l66 lab=c1}
T {3 x 0.37 ns at tt: gap} -40 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 800 0 0 {name=x8 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 800 0 0 {name=l67 lab=c1}
C {lab_pin.sym} 40 800 0 1 {name=l68 lab=c2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 1000 0 0 {name=x9 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1000 0 0 {name=l69 lab=c2}
C {lab_pin.sym} 40 1000 0 1 {name=l70 lab=cd}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 600 0 0 {name=x10 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 580 0 0 {name=l71 lab=c}
C {lab_pin.sym} 240 620 0 0 {name=l72 lab=cd}
C {lab_pin.sym} 360 600 0 1 {name=l73 lab=hi}
T {CLK high less the gap} 260 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 800 0 0 {name=x11 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 780 0 0 {name=l74 lab=c}
C {lab_pin.sym} 240 820 0 0 {name=l75 lab=cd}
C {lab_pin.sym} 360 800 0 1 {name=l76 lab=lo}
T {CLK low less the gap} 260 870 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 0 1150 0 0 {name=x17 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1150 0 0 {name=l77 lab=hi}
C {lab_pin.sym} 40 1150 0 1 {name=l78 lab=hid}
T {CS opens 0.3 ns before CF2 to CF4} -40 1220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 300 1000 0 0 {name=x18 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 980 0 0 {name=l79 lab=hi}
C {lab_pin.sym} 240 1020 0 0 {name=l80 lab=hid}
C {lab_pin.sym} 360 1000 0 1 {name=l81 lab=hl}
T {hi with a late fall} 260 1070 0 0 0.2 0.2 {}
T {BANK X PHASES} 900 400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 900 500 0 0 {name=x20 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 500 0 0 {name=l82 lab=px}
C {lab_pin.sym} 940 500 0 1 {name=l83 lab=pxa}
T {prc tail after amp falls} 860 570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 900 700 0 0 {name=x31 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 700 0 0 {name=l84 lab=pxa}
C {lab_pin.sym} 940 700 0 1 {name=l85 lab=pxd}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 900 900 0 0 {name=x21 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 900 0 0 {name=l86 lab=pxd}
C {lab_pin.sym} 940 900 0 1 {name=l87 lab=pxe}
T {new bank waits out the gap} 860 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 900 1100 0 0 {name=x22 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 1100 0 0 {name=l88 lab=pxe}
C {lab_pin.sym} 940 1100 0 1 {name=l89 lab=pxg}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 900 1300 0 0 {name=x23 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 1300 0 0 {name=l90 lab=pxg}
C {lab_pin.sym} 940 1300 0 1 {name=l91 lab=pxs}
T {tail overlap} 860 1370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 900 1500 0 0 {name=x30 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 1500 0 0 {name=l92 lab=pxs}
C {lab_pin.sym} 940 1500 0 1 {name=l93 lab=pxt}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 500 0 0 {name=x24 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1140 480 0 0 {name=l94 lab=pxd}
C {lab_pin.sym} 1140 520 0 0 {name=l95 lab=pxg}
C {lab_pin.sym} 1260 500 0 1 {name=l96 lab=prcx}
T {late rise, early fall} 1160 570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 700 0 0 {name=x25 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1140 680 0 0 {name=l97 lab=hl}
C {lab_pin.sym} 1140 720 0 0 {name=l98 lab=pxg}
C {lab_pin.sym} 1260 700 0 1 {name=l99 lab=hldx}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1500 700 0 0 {name=x32 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1440 680 0 0 {name=l100 lab=hi}
C {lab_pin.sym} 1440 720 0 0 {name=l101 lab=pxg}
C {lab_pin.sym} 1560 700 0 1 {name=l102 lab=hcsx}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 900 0 0 {name=x26 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1140 880 0 0 {name=l103 lab=lo}
C {lab_pin.sym} 1140 920 0 0 {name=l104 lab=px}
C {lab_pin.sym} 1260 900 0 1 {name=l105 lab=ampx}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1200 1100 0 0 {name=x27 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1140 1060 0 0 {name=l106 lab=sx}
C {lab_pin.sym} 1140 1100 0 0 {name=l107 lab=px}
C {lab_pin.sym} 1140 1140 0 0 {name=l108 lab=pxg}
C {lab_pin.sym} 1260 1100 0 1 {name=l109 lab=rstx}
T {opens at CLK rise, closes after prc fell} 1160 1170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 1300 0 0 {name=x28 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1140 1280 0 0 {name=l110 lab=rstx}
C {lab_pin.sym} 1140 1320 0 0 {name=l111 lab=run}
C {lab_pin.sym} 1260 1300 0 1 {name=l112 lab=smpx}
T {follows rst} 1160 1370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1200 1500 0 0 {name=x29 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1140 1480 0 0 {name=l113 lab=pxg}
C {lab_pin.sym} 1140 1520 0 0 {name=l114 lab=pxt}
C {lab_pin.sym} 1260 1500 0 1 {name=l115 lab=tx}
T {BANK Y PHASES} 1800 400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1800 500 0 0 {name=x40 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1760 500 0 0 {name=l116 lab=py}
C {lab_pin.sym} 1840 500 0 1 {name=l117 lab=pya}
T {prc tail after amp falls} 1760 570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1800 700 0 0 {name=x51 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1760 700 0 0 {name=l118 lab=pya}
C {lab_pin.sym} 1840 700 0 1 {name=l119 lab=pyd}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1800 900 0 0 {name=x41 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1760 900 0 0 {name=l120 lab=pyd}
C {lab_pin.sym} 1840 900 0 1 {name=l121 lab=pye}
T {new bank waits out the gap} 1760 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1800 1100 0 0 {name=x42 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1760 1100 0 0 {name=l122 lab=pye}
C {lab_pin.sym} 1840 1100 0 1 {name=l123 lab=pyg}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1800 1300 0 0 {name=x43 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1760 1300 0 0 {name=l124 lab=pyg}
C {lab_pin.sym} 1840 1300 0 1 {name=l125 lab=pys}
T {tail overlap} 1760 1370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1800 1500 0 0 {name=x50 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1760 1500 0 0 {name=l126 lab=pys}
C {lab_pin.sym} 1840 1500 0 1 {name=l127 lab=pyt}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2100 500 0 0 {name=x44 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2040 480 0 0 {name=l128 lab=pyd}
C {lab_pin.sym} 2040 520 0 0 {name=l129 lab=pyg}
C {lab_pin.sym} 2160 500 0 1 {name=l130 lab=prcy}
T {late rise, early fall} 2060 570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2100 700 0 0 {name=x45 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2040 680 0 0 {name=l131 lab=hl}
C {lab_pin.sym} 2040 720 0 0 {name=l132 lab=pyg}
C {lab_pin.sym} 2160 700 0 1 {name=l133 lab=hldy}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2400 700 0 0 {name=x52 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2340 680 0 0 {name=l134 lab=hi}
C {lab_pin.sym} 2340 720 0 0 {name=l135 lab=pyg}
C {lab_pin.sym} 2460 700 0 1 {name=l136 lab=hcsy}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2100 900 0 0 {name=x46 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2040 880 0 0 {name=l137 lab=lo}
C {lab_pin.sym} 2040 920 0 0 {name=l138 lab=py}
C {lab_pin.sym} 2160 900 0 1 {name=l139 lab=ampy}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 2100 1100 0 0 {name=x47 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2040 1060 0 0 {name=l140 lab=sy}
C {lab_pin.sym} 2040 1100 0 0 {name=l141 lab=py}
C {lab_pin.sym} 2040 1140 0 0 {name=l142 lab=pyg}
C {lab_pin.sym} 2160 1100 0 1 {name=l143 lab=rsty}
T {opens at CLK rise, closes after prc fell} 2060 1170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2100 1300 0 0 {name=x48 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2040 1280 0 0 {name=l144 lab=rsty}
C {lab_pin.sym} 2040 1320 0 0 {name=l145 lab=run}
C {lab_pin.sym} 2160 1300 0 1 {name=l146 lab=smpy}
T {follows rst} 2060 1370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2100 1500 0 0 {name=x49 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2040 1480 0 0 {name=l147 lab=pyg}
C {lab_pin.sym} 2040 1520 0 0 {name=l148 lab=pyt}
C {lab_pin.sym} 2160 1500 0 1 {name=l149 lab=ty}
T {SHARED PHASES} 0 1300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 1400 0 0 {name=x70 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1380 0 0 {name=l150 lab=hldx}
C {lab_pin.sym} -60 1420 0 0 {name=l151 lab=hldy}
C {lab_pin.sym} 60 1400 0 1 {name=l152 lab=hh}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 1600 0 0 {name=x71 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1580 0 0 {name=l153 lab=tx}
C {lab_pin.sym} -60 1620 0 0 {name=l154 lab=ty}
C {lab_pin.sym} 60 1600 0 1 {name=l155 lab=tn}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 300 1400 0 0 {name=x72 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 220 1360 0 0 {name=l156 lab=run}
C {lab_pin.sym} 220 1400 0 0 {name=l157 lab=tn}
C {lab_pin.sym} 220 1440 0 0 {name=l158 lab=hh}
C {lab_pin.sym} 380 1400 0 1 {name=l159 lab=ext}
T {on in reset, and until a tail path takes over} 260 1470 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 1600 0 0 {name=x73 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 1580 0 0 {name=l160 lab=lo}
C {lab_pin.sym} 240 1620 0 0 {name=l161 lab=en}
C {lab_pin.sym} 360 1600 0 1 {name=l162 lab=latn}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 1600 0 0 {name=x74 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 1600 0 0 {name=l163 lab=latn}
C {lab_pin.sym} 640 1600 0 1 {name=l164 lab=lat}
T {six comparators} 560 1670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 1800 0 0 {name=x75 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1780 0 0 {name=l165 lab=hi}
C {lab_pin.sym} -60 1820 0 0 {name=l166 lab=run}
C {lab_pin.sym} 60 1800 0 1 {name=l167 lab=cm1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 1800 0 0 {name=x76 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 1780 0 0 {name=l168 lab=lo}
C {lab_pin.sym} 240 1820 0 0 {name=l169 lab=run}
C {lab_pin.sym} 360 1800 0 1 {name=l170 lab=cm2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 1800 0 0 {name=x77 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 1780 0 0 {name=l171 lab=c}
C {lab_pin.sym} 540 1820 0 0 {name=l172 lab=run}
C {lab_pin.sym} 660 1800 0 1 {name=l173 lab=ckp}
T {WIRE LOADS} 0 2000 0 0 0.2 0.2 {}
C {capa.sym} 0 2100 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 0 2070 0 0 {name=l174 lab=c}
C {lab_pin.sym} 0 2130 0 0 {name=l175 lab=vss}
C {capa.sym} 100 2100 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 100 2070 0 0 {name=l176 lab=b}
C {lab_pin.sym} 100 2130 0 0 {name=l177 lab=vss}
C {capa.sym} 200 2100 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 200 2070 0 0 {name=l178 lab=en}
C {lab_pin.sym} 200 2130 0 0 {name=l179 lab=vss}
C {capa.sym} 300 2100 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 300 2070 0 0 {name=l180 lab=px}
C {lab_pin.sym} 300 2130 0 0 {name=l181 lab=vss}
C {capa.sym} 400 2100 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 400 2070 0 0 {name=l182 lab=py}
C {lab_pin.sym} 400 2130 0 0 {name=l183 lab=vss}
C {capa.sym} 500 2100 0 0 {name=C6 m=1 value=3f}
C {lab_pin.sym} 500 2070 0 0 {name=l184 lab=hi}
C {lab_pin.sym} 500 2130 0 0 {name=l185 lab=vss}
C {capa.sym} 600 2100 0 0 {name=C7 m=1 value=3f}
C {lab_pin.sym} 600 2070 0 0 {name=l186 lab=lo}
C {lab_pin.sym} 600 2130 0 0 {name=l187 lab=vss}
C {capa.sym} 700 2100 0 0 {name=C8 m=1 value=3f}
C {lab_pin.sym} 700 2070 0 0 {name=l188 lab=hl}
C {lab_pin.sym} 700 2130 0 0 {name=l189 lab=vss}
T {wire load estimate, 3 fF per net} 0 2200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1300 200 0 0 {name=x88 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1210 180 0 0 {name=l300 lab=c}
C {lab_pin.sym} 1210 200 0 0 {name=l301 lab=en}
C {lab_pin.sym} 1210 220 0 0 {name=l302 lab=run}
C {lab_pin.sym} 1390 180 0 1 {name=l303 lab=rdy3}
C {lab_pin.sym} 1390 200 0 1 {name=l304 lab=rdy3n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1700 200 0 0 {name=x89 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1610 180 0 0 {name=l305 lab=c}
C {lab_pin.sym} 1610 200 0 0 {name=l306 lab=rdy3}
C {lab_pin.sym} 1610 220 0 0 {name=l307 lab=run}
C {lab_pin.sym} 1790 180 0 1 {name=l308 lab=rdy4}
C {lab_pin.sym} 1790 200 0 1 {name=l309 lab=rdy4n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 200 0 0 {name=x90 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2010 180 0 0 {name=l310 lab=c}
C {lab_pin.sym} 2010 200 0 0 {name=l311 lab=rdy4}
C {lab_pin.sym} 2010 220 0 0 {name=l312 lab=run}
C {lab_pin.sym} 2190 180 0 1 {name=l313 lab=rdy5}
C {lab_pin.sym} 2190 200 0 1 {name=l314 lab=rdy5n}
