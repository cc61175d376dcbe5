v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 40 0 0 {name=p2 lab=fb}
C {ipin.sym} -600 80 0 0 {name=p3 lab=nbias}
C {ipin.sym} -600 120 0 0 {name=p4 lab=pd}
C {opin.sym} -600 160 0 0 {name=p5 lab=out}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 240 0 0 {name=p7 lab=vss}
T {ERROR AMPLIFIER} 0 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W 20u L 1u: MNB copy, 20 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MA l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 200 0 1 {name=l6 lab=fb}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {W 10u: weak inversion for gm} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=pg}
C {lab_pin.sym} -20 400 0 1 {name=l10 lab=ref}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
T {W 10u: matches MA} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RL w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l14 lab=pg}
T {48 kohm: gain near 7, pass-gate pole above 20 MHz} 60 580 0 0 0.2 0.2 {}
T {PASS DEVICE AND BLEED} 1000 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MX l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l15 lab=ps}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=pd}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=vdd}
T {W 40u: stacks the pass device off in power-down} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP l=0.3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l19 lab=out}
C {lab_pin.sym} 980 200 0 1 {name=l20 lab=pg}
C {lab_pin.sym} 1020 170 0 0 {name=l21 lab=ps}
C {lab_pin.sym} 1020 200 0 0 {name=l22 lab=vdd}
T {W 40u L 0.3u: 0.6 mS near 40 uA} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MBL l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l23 lab=out}
C {lab_pin.sym} 980 400 0 1 {name=l24 lab=nbias}
C {lab_pin.sym} 1020 430 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l26 lab=vss}
T {W 20u L 1u: 20 uA bleed, lowest pass current} 1060 380 0 0 0.2 0.2 {}
T {DECOUPLING} 2000 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MDC l=4u w=2500u ng=125 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1980 0 0 1 {name=l28 lab=out}
C {lab_pin.sym} 2020 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l30 lab=vss}
T {W 2500u L 4u: about 100 pF, holds the hold-start step under 10 mV} 2060 -20 0 0 0.2 0.2 {}
