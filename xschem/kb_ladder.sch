v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=vrlp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=vrln}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=pd}
C {opin.sym} -600 -280 0 0 {name=p4 lab=t3}
C {opin.sym} -600 -240 0 0 {name=p5 lab=t5}
C {opin.sym} -600 -200 0 0 {name=p6 lab=t7}
C {opin.sym} -600 -160 0 0 {name=p7 lab=t9}
C {opin.sym} -600 -120 0 0 {name=p8 lab=t11}
C {opin.sym} -600 -80 0 0 {name=p9 lab=t13}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 0 530 0 0 {name=R1 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 500 0 0 {name=l1 lab=tap1}
C {lab_pin.sym} 0 560 0 0 {name=l2 lab=tap0}
C {sg13g2_pr/rppd.sym} 0 460 0 0 {name=R2 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 430 0 0 {name=l3 lab=tap2}
C {lab_pin.sym} 0 490 0 0 {name=l4 lab=tap1}
C {sg13g2_pr/rppd.sym} 0 390 0 0 {name=R3 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 360 0 0 {name=l5 lab=t3}
C {lab_pin.sym} 0 420 0 0 {name=l6 lab=tap2}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R4 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l7 lab=tap4}
C {lab_pin.sym} 0 350 0 0 {name=l8 lab=t3}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R5 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l9 lab=t5}
C {lab_pin.sym} 0 280 0 0 {name=l10 lab=tap4}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=R6 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 150 0 0 {name=l11 lab=tap6}
C {lab_pin.sym} 0 210 0 0 {name=l12 lab=t5}
C {sg13g2_pr/rppd.sym} 0 110 0 0 {name=R7 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 80 0 0 {name=l13 lab=t7}
C {lab_pin.sym} 0 140 0 0 {name=l14 lab=tap6}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R8 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 10 0 0 {name=l15 lab=tap8}
C {lab_pin.sym} 0 70 0 0 {name=l16 lab=t7}
C {sg13g2_pr/rppd.sym} 0 -30 0 0 {name=R9 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -60 0 0 {name=l17 lab=t9}
C {lab_pin.sym} 0 0 0 0 {name=l18 lab=tap8}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R10 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l19 lab=tap10}
C {lab_pin.sym} 0 -70 0 0 {name=l20 lab=t9}
C {sg13g2_pr/rppd.sym} 0 -170 0 0 {name=R11 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -200 0 0 {name=l21 lab=t11}
C {lab_pin.sym} 0 -140 0 0 {name=l22 lab=tap10}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R12 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l23 lab=tap12}
C {lab_pin.sym} 0 -210 0 0 {name=l24 lab=t11}
C {sg13g2_pr/rppd.sym} 0 -310 0 0 {name=R13 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -340 0 0 {name=l25 lab=t13}
C {lab_pin.sym} 0 -280 0 0 {name=l26 lab=tap12}
C {sg13g2_pr/rppd.sym} 0 -380 0 0 {name=R14 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -410 0 0 {name=l27 lab=tap14}
C {lab_pin.sym} 0 -350 0 0 {name=l28 lab=t13}
C {sg13g2_pr/rppd.sym} 0 -450 0 0 {name=R15 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -480 0 0 {name=l29 lab=tap15}
C {lab_pin.sym} 0 -420 0 0 {name=l30 lab=tap14}
C {sg13g2_pr/rppd.sym} 0 -520 0 0 {name=R16 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -550 0 0 {name=l31 lab=tap16}
C {lab_pin.sym} 0 -490 0 0 {name=l32 lab=tap15}
T {16 x 2.0 kohm: 15.6 uA from 0.5 V, under the 20 uA budget; W 1u for matching} 40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C3 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l33 lab=t3}
C {lab_pin.sym} 300 230 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=C5 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l35 lab=t5}
C {lab_pin.sym} 420 230 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 540 200 0 0 {name=C7 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l37 lab=t7}
C {lab_pin.sym} 540 230 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 660 200 0 0 {name=C9 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l39 lab=t9}
C {lab_pin.sym} 660 230 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 200 0 0 {name=C11 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l41 lab=t11}
C {lab_pin.sym} 780 230 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=C13 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l43 lab=t13}
C {lab_pin.sym} 900 230 0 0 {name=l44 lab=vss}
T {1 pF per tap: comparator kickback settles in 4 ns against 8 kohm} 300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -530 0 0 {name=l45 lab=vrlp}
C {lab_pin.sym} -320 -500 0 0 {name=l46 lab=pd}
C {lab_pin.sym} -280 -470 0 0 {name=l47 lab=tap16}
C {lab_pin.sym} -280 -500 0 0 {name=l48 lab=vdd}
T {W 10u: 150 ohm at ss_cold, a common threshold scale error under 1%} -260 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 600 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 0 {name=l49 lab=tap0}
C {lab_pin.sym} -320 600 0 0 {name=l50 lab=pdb}
C {lab_pin.sym} -280 630 0 0 {name=l51 lab=vrln}
C {lab_pin.sym} -280 600 0 0 {name=l52 lab=vss}
T {W 4u: 0.79 V of gate drive above VRLN even at 1.14 V} -260 650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 400 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 400 0 0 {name=l53 lab=pd}
C {lab_pin.sym} -360 400 0 0 {name=l54 lab=pdb}
