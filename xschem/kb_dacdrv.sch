v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=op1}
C {ipin.sym} -800 30 0 0 {name=p2 lab=op2}
C {ipin.sym} -800 60 0 0 {name=p3 lab=op3}
C {ipin.sym} -800 90 0 0 {name=p4 lab=op4}
C {ipin.sym} -800 120 0 0 {name=p5 lab=op5}
C {ipin.sym} -800 150 0 0 {name=p6 lab=op6}
C {ipin.sym} -800 180 0 0 {name=p7 lab=on1}
C {ipin.sym} -800 210 0 0 {name=p8 lab=on2}
C {ipin.sym} -800 240 0 0 {name=p9 lab=on3}
C {ipin.sym} -800 270 0 0 {name=p10 lab=on4}
C {ipin.sym} -800 300 0 0 {name=p11 lab=on5}
C {ipin.sym} -800 330 0 0 {name=p12 lab=on6}
C {ipin.sym} -800 360 0 0 {name=p13 lab=ampx}
C {ipin.sym} -800 390 0 0 {name=p14 lab=ampy}
C {ipin.sym} -800 420 0 0 {name=p15 lab=smpx}
C {ipin.sym} -800 450 0 0 {name=p16 lab=smpy}
C {ipin.sym} -800 465 0 0 {name=p38 lab=clk}
C {opin.sym} -800 480 0 0 {name=p17 lab=dpx1}
C {opin.sym} -800 510 0 0 {name=p18 lab=dpx2}
C {opin.sym} -800 540 0 0 {name=p19 lab=dpx3}
C {opin.sym} -800 570 0 0 {name=p20 lab=dnx1}
C {opin.sym} -800 600 0 0 {name=p21 lab=dnx2}
C {opin.sym} -800 630 0 0 {name=p22 lab=dnx3}
C {opin.sym} -800 660 0 0 {name=p23 lab=dzx1}
C {opin.sym} -800 690 0 0 {name=p24 lab=dzx2}
C {opin.sym} -800 720 0 0 {name=p25 lab=dzx3}
C {opin.sym} -800 750 0 0 {name=p26 lab=dpy1}
C {opin.sym} -800 780 0 0 {name=p27 lab=dpy2}
C {opin.sym} -800 810 0 0 {name=p28 lab=dpy3}
C {opin.sym} -800 840 0 0 {name=p29 lab=dny1}
C {opin.sym} -800 870 0 0 {name=p30 lab=dny2}
C {opin.sym} -800 900 0 0 {name=p31 lab=dny3}
C {opin.sym} -800 930 0 0 {name=p32 lab=dzy1}
C {opin.sym} -800 960 0 0 {name=p33 lab=dzy2}
C {opin.sym} -800 990 0 0 {name=p34 lab=dzy3}
C {opin.sym} -800 1020 0 0 {name=p35 lab=pha}
C {iopin.sym} -800 1050 0 0 {name=p36 lab=vddd}
C {iopin.sym} -800 1080 0 0 {name=p37 lab=vss}
T {MIDDLE CODE PER UNIT} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 0 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 -20 0 0 {name=l38 lab=on4}
C {lab_pin.sym} -60 20 0 0 {name=l39 lab=op3}
C {lab_pin.sym} 60 0 0 1 {name=l40 lab=z1}
T {shared by both banks} -40 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 200 0 0 {name=x2 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 180 0 0 {name=l41 lab=on5}
C {lab_pin.sym} -60 220 0 0 {name=l42 lab=op2}
C {lab_pin.sym} 60 200 0 1 {name=l43 lab=z2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 400 0 0 {name=x3 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 380 0 0 {name=l44 lab=on6}
C {lab_pin.sym} -60 420 0 0 {name=l45 lab=op1}
C {lab_pin.sym} 60 400 0 1 {name=l46 lab=z3}
T {BANK X UNITS} 400 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 400 0 0 0 {name=x10 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 -20 0 0 {name=l47 lab=ampx}
C {lab_pin.sym} 340 20 0 0 {name=l48 lab=op4}
C {lab_pin.sym} 460 0 0 1 {name=l49 lab=dpx1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 400 200 0 0 {name=x11 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 180 0 0 {name=l50 lab=ampx}
C {lab_pin.sym} 340 220 0 0 {name=l51 lab=on3}
C {lab_pin.sym} 460 200 0 1 {name=l52 lab=dnx1}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 700 100 0 0 {name=x12 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 620 60 0 0 {name=l53 lab=ampx}
C {lab_pin.sym} 620 100 0 0 {name=l54 lab=z1}
C {lab_pin.sym} 620 140 0 0 {name=l55 lab=smpx}
C {lab_pin.sym} 780 100 0 1 {name=l56 lab=dzx1}
T {VCM while sampling} 660 170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 400 600 0 0 {name=x13 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 580 0 0 {name=l57 lab=ampx}
C {lab_pin.sym} 340 620 0 0 {name=l58 lab=op5}
C {lab_pin.sym} 460 600 0 1 {name=l59 lab=dpx2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 400 800 0 0 {name=x14 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 780 0 0 {name=l60 lab=ampx}
C {lab_pin.sym} 340 820 0 0 {name=l61 lab=on2}
C {lab_pin.sym} 460 800 0 1 {name=l62 lab=dnx2}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 700 700 0 0 {name=x15 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 620 660 0 0 {name=l63 lab=ampx}
C {lab_pin.sym} 620 700 0 0 {name=l64 lab=z2}
C {lab_pin.sym} 620 740 0 0 {name=l65 lab=smpx}
C {lab_pin.sym} 780 700 0 1 {name=l66 lab=dzx2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 400 1200 0 0 {name=x16 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 1180 0 0 {name=l67 lab=ampx}
C {lab_pin.sym} 340 1220 0 0 {name=l68 lab=op6}
C {lab_pin.sym} 460 1200 0 1 {name=l69 lab=dpx3}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 400 1400 0 0 {name=x17 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 1380 0 0 {name=l70 lab=ampx}
C {lab_pin.sym} 340 1420 0 0 {name=l71 lab=on1}
C {lab_pin.sym} 460 1400 0 1 {name=l72 lab=dnx3}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 700 1300 0 0 {name=x18 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 620 1260 0 0 {name=l73 lab=ampx}
C {lab_pin.sym} 620 1300 0 0 {name=l74 lab=z3}
C {lab_pin.sym} 620 1340 0 0 {name=l75 lab=smpx}
C {lab_pin.sym} 780 1300 0 1 {name=l76 lab=dzx3}
T {BANK Y UNITS} 1100 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1100 0 0 0 {name=x19 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 -20 0 0 {name=l77 lab=ampy}
C {lab_pin.sym} 1040 20 0 0 {name=l78 lab=op4}
C {lab_pin.sym} 1160 0 0 1 {name=l79 lab=dpy1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1100 200 0 0 {name=x20 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 180 0 0 {name=l80 lab=ampy}
C {lab_pin.sym} 1040 220 0 0 {name=l81 lab=on3}
C {lab_pin.sym} 1160 200 0 1 {name=l82 lab=dny1}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 1400 100 0 0 {name=x21 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1320 60 0 0 {name=l83 lab=ampy}
C {lab_pin.sym} 1320 100 0 0 {name=l84 lab=z1}
C {lab_pin.sym} 1320 140 0 0 {name=l85 lab=smpy}
C {lab_pin.sym} 1480 100 0 1 {name=l86 lab=dzy1}
T {VCM while sampling} 1360 170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1100 600 0 0 {name=x22 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 580 0 0 {name=l87 lab=ampy}
C {lab_pin.sym} 1040 620 0 0 {name=l88 lab=op5}
C {lab_pin.sym} 1160 600 0 1 {name=l89 lab=dpy2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1100 800 0 0 {name=x23 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 780 0 0 {name=l90 lab=ampy}
C {lab_pin.sym} 1040 820 0 0 {name=l91 lab=on2}
C {lab_pin.sym} 1160 800 0 1 {name=l92 lab=dny2}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 1400 700 0 0 {name=x24 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1320 660 0 0 {name=l93 lab=ampy}
C {lab_pin.sym} 1320 700 0 0 {name=l94 lab=z2}
C {lab_pin.sym} 1320 740 0 0 {name=l95 lab=smpy}
C {lab_pin.sym} 1480 700 0 1 {name=l96 lab=dzy2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1100 1200 0 0 {name=x25 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 1180 0 0 {name=l97 lab=ampy}
C {lab_pin.sym} 1040 1220 0 0 {name=l98 lab=op6}
C {lab_pin.sym} 1160 1200 0 1 {name=l99 lab=dpy3}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1100 1400 0 0 {name=x26 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 1380 0 0 {name=l100 lab=ampy}
C {lab_pin.sym} 1040 1420 0 0 {name=l101 lab=on1}
C {lab_pin.sym} 1160 1400 0 1 {name=l102 lab=dny3}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 1400 1300 0 0 {name=x27 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1320 1260 0 0 {name=l103 lab=ampy}
C {lab_pin.sym} 1320 1300 0 0 {name=l104 lab=z3}
C {lab_pin.sym} 1320 1340 0 0 {name=l105 lab=smpy}
C {lab_pin.sym} 1480 1300 0 1 {name=l106 lab=dzy3}
T {COMPLETION AND PHA} 0 1900 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 2000 0 0 {name=x41 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1980 0 0 {name=l107 lab=op1}
C {lab_pin.sym} -60 2020 0 0 {name=l108 lab=on1}
C {lab_pin.sym} 60 2000 0 1 {name=l109 lab=u1}
T {high while undecided} -40 2070 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 2200 0 0 {name=x42 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 2180 0 0 {name=l110 lab=op2}
C {lab_pin.sym} -60 2220 0 0 {name=l111 lab=on2}
C {lab_pin.sym} 60 2200 0 1 {name=l112 lab=u2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 2400 0 0 {name=x43 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 2380 0 0 {name=l113 lab=op3}
C {lab_pin.sym} -60 2420 0 0 {name=l114 lab=on3}
C {lab_pin.sym} 60 2400 0 1 {name=l115 lab=u3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 2600 0 0 {name=x44 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 2580 0 0 {name=l116 lab=op4}
C {lab_pin.sym} -60 2620 0 0 {name=l117 lab=on4}
C {lab_pin.sym} 60 2600 0 1 {name=l118 lab=u4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 2800 0 0 {name=x45 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 2780 0 0 {name=l119 lab=op5}
C {lab_pin.sym} -60 2820 0 0 {name=l120 lab=on5}
C {lab_pin.sym} 60 2800 0 1 {name=l121 lab=u5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 3000 0 0 {name=x46 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 2980 0 0 {name=l122 lab=op6}
C {lab_pin.sym} -60 3020 0 0 {name=l123 lab=on6}
C {lab_pin.sym} 60 3000 0 1 {name=l124 lab=u6}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 300 2200 0 0 {name=x50 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 2160 0 0 {name=l125 lab=u1}
C {lab_pin.sym} 240 2200 0 0 {name=l126 lab=u2}
C {lab_pin.sym} 240 2240 0 0 {name=l127 lab=u3}
C {lab_pin.sym} 360 2200 0 1 {name=l128 lab=da}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 300 2600 0 0 {name=x51 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 2560 0 0 {name=l129 lab=u4}
C {lab_pin.sym} 240 2600 0 0 {name=l130 lab=u5}
C {lab_pin.sym} 240 2640 0 0 {name=l131 lab=u6}
C {lab_pin.sym} 360 2600 0 1 {name=l132 lab=db}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 2400 0 0 {name=x52 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 2380 0 0 {name=l133 lab=da}
C {lab_pin.sym} 540 2420 0 0 {name=l134 lab=db}
C {lab_pin.sym} 660 2400 0 1 {name=l135 lab=donen}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 900 2400 0 0 {name=x53 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 2400 0 0 {name=l136 lab=donen}
C {lab_pin.sym} 940 2400 0 1 {name=l137 lab=donend}
T {PHA rises about 0.5 ns after the last DAC drive} 860 2470 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 2800 0 0 {name=x54 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 2780 0 0 {name=l138 lab=ampx}
C {lab_pin.sym} 540 2820 0 0 {name=l139 lab=ampy}
C {lab_pin.sym} 660 2800 0 1 {name=l140 lab=ampn}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 1200 2600 0 0 {name=x55 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1140 2560 0 0 {name=l141 lab=ampn}
C {lab_pin.sym} 1140 2600 0 0 {name=l142 lab=donend}
C {lab_pin.sym} 1140 2640 0 0 {name=l144 lab=clk}
C {lab_pin.sym} 1260 2600 0 1 {name=l143 lab=pha}
T {falls one gate after CLK rises, rises only after amp and the decode} 1160 2670 0 0 0.2 0.2 {}
