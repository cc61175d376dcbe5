v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 60 0 0 {name=p3 lab=thp}
C {ipin.sym} -600 90 0 0 {name=p4 lab=thn}
C {ipin.sym} -600 120 0 0 {name=p5 lab=lat}
C {ipin.sym} -600 150 0 0 {name=p6 lab=pd}
C {opin.sym} -600 180 0 0 {name=p7 lab=op}
C {opin.sym} -600 210 0 0 {name=p8 lab=on}
C {opin.sym} -600 240 0 0 {name=p9 lab=q}
C {iopin.sym} -600 270 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 300 0 0 {name=p11 lab=vss}
T {PREAMP} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=dl}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=vss}
T {W 6u L 0.4u: sigma Vt 2.5 mV, input offset under 10 mV} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l16 lab=dl}
C {lab_pin.sym} -20 100 0 0 {name=l17 lab=thn}
C {lab_pin.sym} 20 130 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 20 100 0 1 {name=l19 lab=vss}
T {matches M1} 50 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=0.4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l20 lab=dr}
C {lab_pin.sym} 280 0 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l23 lab=vss}
T {matches M1} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M4 l=0.4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l24 lab=dr}
C {lab_pin.sym} 280 100 0 0 {name=l25 lab=thp}
C {lab_pin.sym} 320 130 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 320 100 0 1 {name=l27 lab=vss}
T {matches M1} 350 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 250 0 0 {name=M5 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 220 0 1 {name=l28 lab=tail}
C {lab_pin.sym} 130 250 0 0 {name=l29 lab=lat}
C {lab_pin.sym} 170 280 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 170 250 0 1 {name=l31 lab=vss}
T {W 0.7u: slow preamp so the latch sees a gain of 3} 200 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l32 lab=dl}
C {lab_pin.sym} -20 -200 0 0 {name=l33 lab=lat}
C {lab_pin.sym} 20 -230 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l35 lab=vdd}
T {W 1u: precharge within the reset half} 50 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l36 lab=dr}
C {lab_pin.sym} 280 -200 0 0 {name=l37 lab=lat}
C {lab_pin.sym} 320 -230 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 320 -200 0 1 {name=l39 lab=vdd}
T {matches M6} 350 -220 0 0 0.2 0.2 {}
T {LATCH} 700 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l40 lab=latb}
C {lab_pin.sym} 680 300 0 0 {name=l41 lab=lat}
C {lab_pin.sym} 720 330 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l43 lab=vss}
T {W 0.5u: latb falls in 40 ps} 750 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l44 lab=latb}
C {lab_pin.sym} 680 200 0 0 {name=l45 lab=lat}
C {lab_pin.sym} 720 170 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 720 200 0 1 {name=l47 lab=vdd}
T {lat inverter for the latch tail} 750 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -250 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -220 0 1 {name=l48 lab=top}
C {lab_pin.sym} 830 -250 0 0 {name=l49 lab=latb}
C {lab_pin.sym} 870 -280 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 870 -250 0 1 {name=l51 lab=vdd}
T {W 2u: latch tail, 0.9 ns decision at ss_cold} 900 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -120 0 1 {name=l52 lab=xl}
C {lab_pin.sym} 680 -150 0 0 {name=l53 lab=xr}
C {lab_pin.sym} 720 -180 0 1 {name=l54 lab=top}
C {lab_pin.sym} 720 -150 0 1 {name=l55 lab=vdd}
T {cross-coupled pair} 750 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -120 0 1 {name=l56 lab=xr}
C {lab_pin.sym} 980 -150 0 0 {name=l57 lab=xl}
C {lab_pin.sym} 1020 -180 0 1 {name=l58 lab=top}
C {lab_pin.sym} 1020 -150 0 1 {name=l59 lab=vdd}
T {matches M11} 1050 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l60 lab=xl}
C {lab_pin.sym} 680 0 0 0 {name=l61 lab=xr}
C {lab_pin.sym} 720 30 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l63 lab=vss}
T {W 1u: pulls the loser down} 750 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l64 lab=xr}
C {lab_pin.sym} 980 0 0 0 {name=l65 lab=xl}
C {lab_pin.sym} 1020 30 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l67 lab=vss}
T {matches M13} 1050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l68 lab=xl}
C {lab_pin.sym} 680 100 0 0 {name=l69 lab=dl}
C {lab_pin.sym} 720 130 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l71 lab=vss}
T {W 4u: holds xl low until dl falls to 0.6 V} 750 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l72 lab=xr}
C {lab_pin.sym} 980 100 0 0 {name=l73 lab=dr}
C {lab_pin.sym} 1020 130 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l75 lab=vss}
T {matches M15} 1050 80 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS} 1300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l76 lab=xlb}
C {lab_pin.sym} 1280 100 0 0 {name=l77 lab=xl}
C {lab_pin.sym} 1320 130 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l79 lab=vss}
T {N 1u, P 0.5u: high trip point, the losing side must not pass} 1350 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l80 lab=xlb}
C {lab_pin.sym} 1280 0 0 0 {name=l81 lab=xl}
C {lab_pin.sym} 1320 -30 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l83 lab=vdd}
T {weak P for the high trip point} 1350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M19 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l84 lab=op}
C {lab_pin.sym} 1480 100 0 0 {name=l85 lab=xlb}
C {lab_pin.sym} 1520 130 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l87 lab=vss}
T {W 0.74u: rail falls at lat reset} 1550 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l88 lab=op}
C {lab_pin.sym} 1480 0 0 0 {name=l89 lab=xlb}
C {lab_pin.sym} 1520 -30 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l91 lab=vdd}
T {P 1.5u: 15 fF of decode and SR latch in 60 ps} 1550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l92 lab=xrb}
C {lab_pin.sym} 1280 300 0 0 {name=l93 lab=xr}
C {lab_pin.sym} 1320 330 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l95 lab=vss}
T {matches M17} 1350 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l96 lab=xrb}
C {lab_pin.sym} 1280 200 0 0 {name=l97 lab=xr}
C {lab_pin.sym} 1320 170 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1320 200 0 1 {name=l99 lab=vdd}
T {matches M18} 1350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M23 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l100 lab=on}
C {lab_pin.sym} 1480 300 0 0 {name=l101 lab=xrb}
C {lab_pin.sym} 1520 330 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l103 lab=vss}
T {matches M19} 1550 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l104 lab=on}
C {lab_pin.sym} 1480 200 0 0 {name=l105 lab=xrb}
C {lab_pin.sym} 1520 170 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1520 200 0 1 {name=l107 lab=vdd}
T {matches M20} 1550 180 0 0 0.2 0.2 {}
T {SR LATCH} 1900 -80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1900 100 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1840 60 0 0 {name=l108 lab=qb}
C {lab_pin.sym} 1840 100 0 0 {name=l109 lab=on}
C {lab_pin.sym} 1840 140 0 0 {name=l110 lab=pd}
C {lab_pin.sym} 1960 100 0 1 {name=l111 lab=q}
T {pd clears q} 1860 170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1900 300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1840 280 0 0 {name=l112 lab=q}
C {lab_pin.sym} 1840 320 0 0 {name=l113 lab=op}
C {lab_pin.sym} 1960 300 0 1 {name=l114 lab=qb}
