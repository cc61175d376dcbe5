v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=in}
C {opin.sym} -600 40 0 0 {name=p2 lab=out}
C {iopin.sym} -600 80 0 0 {name=p3 lab=vbst}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vss}
T {INPUT INVERTER} -400 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=Mpi l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 0 {name=l1 lab=inb}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} -280 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -280 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=Mni l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l5 lab=inb}
C {lab_pin.sym} -320 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} -280 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 200 0 0 {name=l8 lab=vss}
T {LEVEL SHIFTER} -400 330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=Mna l=0.13u w=\{wna\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l9 lab=a}
C {lab_pin.sym} -20 450 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 480 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l12 lab=vss}
T {about 3x the current of Mpa} 40 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=Mnb l=0.13u w=\{wnb\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l13 lab=b}
C {lab_pin.sym} 280 450 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 320 480 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 450 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=Mpa l=0.13u w=\{wpa\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 680 0 0 {name=l17 lab=a}
C {lab_pin.sym} -20 650 0 0 {name=l18 lab=b}
C {lab_pin.sym} 20 620 0 0 {name=l19 lab=vbst}
C {lab_pin.sym} 20 650 0 0 {name=l20 lab=vbst}
T {charges the output stage gates} 40 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 650 0 0 {name=Mpb l=0.13u w=\{wpb\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 680 0 0 {name=l21 lab=b}
C {lab_pin.sym} 280 650 0 0 {name=l22 lab=a}
C {lab_pin.sym} 320 620 0 0 {name=l23 lab=vbst}
C {lab_pin.sym} 320 650 0 0 {name=l24 lab=vbst}
T {OUTPUT STAGE} -400 800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mpo l=0.13u w=\{wpo\} ng=\{ngo\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l25 lab=out}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=a}
C {lab_pin.sym} 20 870 0 0 {name=l27 lab=vbst}
C {lab_pin.sym} 20 900 0 0 {name=l28 lab=vbst}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=Mno l=0.13u w=\{wno\} ng=\{ngo\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l29 lab=out}
C {lab_pin.sym} 280 900 0 0 {name=l30 lab=a}
C {lab_pin.sym} 320 930 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l32 lab=vss}
T {Mno wider than usual: the fall path has one stage more than the rise} 340 855 0 0 0.2 0.2 {}
