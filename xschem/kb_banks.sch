v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=bcsxp}
C {iopin.sym} -600 40 0 0 {name=p2 lab=bcsxn}
C {iopin.sym} -600 80 0 0 {name=p3 lab=bcsyp}
C {iopin.sym} -600 120 0 0 {name=p4 lab=bcsyn}
C {iopin.sym} -600 160 0 0 {name=p5 lab=sxp}
C {iopin.sym} -600 200 0 0 {name=p6 lab=sxn}
C {iopin.sym} -600 240 0 0 {name=p7 lab=syp}
C {iopin.sym} -600 280 0 0 {name=p8 lab=syn}
C {iopin.sym} -600 320 0 0 {name=p9 lab=voutp}
C {iopin.sym} -600 360 0 0 {name=p10 lab=voutn}
C {ipin.sym} -600 400 0 0 {name=p11 lab=vrefp}
C {ipin.sym} -600 440 0 0 {name=p12 lab=vrefn}
C {ipin.sym} -600 480 0 0 {name=p13 lab=vcm}
C {ipin.sym} -600 520 0 0 {name=p14 lab=vcmi}
C {ipin.sym} -600 560 0 0 {name=p15 lab=rstx_b}
C {ipin.sym} -600 600 0 0 {name=p16 lab=hldx_b}
C {ipin.sym} -600 640 0 0 {name=p17 lab=prcx_b}
C {ipin.sym} -600 680 0 0 {name=p18 lab=smpx_b}
C {ipin.sym} -600 720 0 0 {name=p19 lab=hldx_n}
C {ipin.sym} -600 760 0 0 {name=p20 lab=prcx_n}
C {ipin.sym} -600 800 0 0 {name=p21 lab=dpx1_n}
C {ipin.sym} -600 840 0 0 {name=p22 lab=dpx2_n}
C {ipin.sym} -600 880 0 0 {name=p23 lab=dpx3_n}
C {ipin.sym} -600 920 0 0 {name=p24 lab=dnx1_n}
C {ipin.sym} -600 960 0 0 {name=p25 lab=dnx2_n}
C {ipin.sym} -600 1000 0 0 {name=p26 lab=dnx3_n}
C {ipin.sym} -600 1040 0 0 {name=p27 lab=dpx1_v}
C {ipin.sym} -600 1080 0 0 {name=p28 lab=dpx2_v}
C {ipin.sym} -600 1120 0 0 {name=p29 lab=dpx3_v}
C {ipin.sym} -600 1160 0 0 {name=p30 lab=dnx1_v}
C {ipin.sym} -600 1200 0 0 {name=p31 lab=dnx2_v}
C {ipin.sym} -600 1240 0 0 {name=p32 lab=dnx3_v}
C {ipin.sym} -600 1280 0 0 {name=p33 lab=dzx1_b}
C {ipin.sym} -600 1320 0 0 {name=p34 lab=dzx2_b}
C {ipin.sym} -600 1360 0 0 {name=p35 lab=dzx3_b}
C {ipin.sym} -600 1400 0 0 {name=p36 lab=rsty_b}
C {ipin.sym} -600 1440 0 0 {name=p37 lab=hldy_b}
C {ipin.sym} -600 1480 0 0 {name=p38 lab=prcy_b}
C {ipin.sym} -600 1520 0 0 {name=p39 lab=smpy_b}
C {ipin.sym} -600 1560 0 0 {name=p40 lab=hldy_n}
C {ipin.sym} -600 1600 0 0 {name=p41 lab=prcy_n}
C {ipin.sym} -600 1640 0 0 {name=p42 lab=dpy1_n}
C {ipin.sym} -600 1680 0 0 {name=p43 lab=dpy2_n}
C {ipin.sym} -600 1720 0 0 {name=p44 lab=dpy3_n}
C {ipin.sym} -600 1760 0 0 {name=p45 lab=dny1_n}
C {ipin.sym} -600 1800 0 0 {name=p46 lab=dny2_n}
C {ipin.sym} -600 1840 0 0 {name=p47 lab=dny3_n}
C {ipin.sym} -600 1880 0 0 {name=p48 lab=dpy1_v}
C {ipin.sym} -600 1920 0 0 {name=p49 lab=dpy2_v}
C {ipin.sym} -600 1960 0 0 {name=p50 lab=dpy3_v}
C {ipin.sym} -600 2000 0 0 {name=p51 lab=dny1_v}
C {ipin.sym} -600 2040 0 0 {name=p52 lab=dny2_v}
C {ipin.sym} -600 2080 0 0 {name=p53 lab=dny3_v}
C {ipin.sym} -600 2120 0 0 {name=p54 lab=dzy1_b}
C {ipin.sym} -600 2160 0 0 {name=p55 lab=dzy2_b}
C {ipin.sym} -600 2200 0 0 {name=p56 lab=dzy3_b}
C {ipin.sym} -600 2240 0 0 {name=p57 lab=hcsx_b}
C {ipin.sym} -600 2280 0 0 {name=p58 lab=hcsy_b}
C {iopin.sym} -600 2320 0 0 {name=p59 lab=vdd}
C {iopin.sym} -600 2360 0 0 {name=p60 lab=vss}
T {The top plate (c0) faces the summing node because the MIM bottom plate lies nearer the substrate} -400 -200 0 0 0.4 0.4 {}
T {and carries the larger parasitic. Every unit is its own instance so that it gets its own mismatch draw.} -400 -150 0 0 0.4 0.4 {}
T {BANK X P SIDE} 0 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CS1xp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=sxp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bcsxp}
T {50u x 50u: 3.75 pF, sigma 0.02% per unit} 30 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=CF1xp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 0 {name=l3 lab=sxp}
C {lab_pin.sym} 250 30 0 0 {name=l4 lab=f1xp}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=CS2xp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l5 lab=sxp}
C {lab_pin.sym} 0 180 0 0 {name=l6 lab=bcsxp}
C {sg13g2_pr/cap_cmim.sym} 250 150 0 0 {name=CF2xp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 120 0 0 {name=l7 lab=sxp}
C {lab_pin.sym} 250 180 0 0 {name=l8 lab=f2xp}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CS3xp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l9 lab=sxp}
C {lab_pin.sym} 0 330 0 0 {name=l10 lab=bcsxp}
C {sg13g2_pr/cap_cmim.sym} 250 300 0 0 {name=CF3xp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 270 0 0 {name=l11 lab=sxp}
C {lab_pin.sym} 250 330 0 0 {name=l12 lab=f3xp}
C {sg13g2_pr/cap_cmim.sym} 0 450 0 0 {name=CS4xp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 420 0 0 {name=l13 lab=sxp}
C {lab_pin.sym} 0 480 0 0 {name=l14 lab=bcsxp}
C {sg13g2_pr/cap_cmim.sym} 250 450 0 0 {name=CF4xp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 420 0 0 {name=l15 lab=sxp}
C {lab_pin.sym} 250 480 0 0 {name=l16 lab=f4xp}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mrstxp l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=sxp}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=rstx_b}
C {lab_pin.sym} 520 30 0 0 {name=l19 lab=vcmi}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=vss}
T {W 28u: 90 ohm at 0.7 V, ss_cold, VBST 1.5 V} 540 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=Mhcsxp l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l21 lab=bcsxp}
C {lab_pin.sym} 480 150 0 0 {name=l22 lab=hcsx_b}
C {lab_pin.sym} 520 180 0 0 {name=l23 lab=vcm}
C {lab_pin.sym} 520 150 0 0 {name=l24 lab=vss}
T {W 40u: 28 ohm at VCM, ss_cold} 540 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=Msmpxp l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l25 lab=f1xp}
C {lab_pin.sym} 480 300 0 0 {name=l26 lab=smpx_b}
C {lab_pin.sym} 520 330 0 0 {name=l27 lab=vcm}
C {lab_pin.sym} 520 300 0 0 {name=l28 lab=vss}
T {W 10u: 112 ohm at VCM} 540 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=Mprcxp l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=l29 lab=f1xp}
C {lab_pin.sym} 480 450 0 0 {name=l30 lab=prcx_b}
C {lab_pin.sym} 520 480 0 0 {name=l31 lab=voutp}
C {lab_pin.sym} 520 450 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 625 510 0 0 {name=MPprcxp l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 645 540 0 0 {name=l9097 lab=f1xp}
C {lab_pin.sym} 605 510 0 0 {name=l9098 lab=prcx_n}
C {lab_pin.sym} 645 480 0 0 {name=l9099 lab=voutp}
C {lab_pin.sym} 645 510 0 0 {name=l9100 lab=vdd}
T {W 32u beside the boosted NMOS: 107 ohm a unit at 0.85 V with VBST at 1.5 V, ss_cold} 665 465 0 0 0.2 0.2 {}
T {W 40u: 112 ohm at 0.85 V, ss_cold} 540 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=Mhcf2xp l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l33 lab=f2xp}
C {lab_pin.sym} 480 600 0 0 {name=l34 lab=hldx_b}
C {lab_pin.sym} 520 630 0 0 {name=l35 lab=voutp}
C {lab_pin.sym} 520 600 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 625 660 0 0 {name=MPhcf2xp l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 645 690 0 0 {name=l9101 lab=f2xp}
C {lab_pin.sym} 605 660 0 0 {name=l9102 lab=hldx_n}
C {lab_pin.sym} 645 630 0 0 {name=l9103 lab=voutp}
C {lab_pin.sym} 645 660 0 0 {name=l9104 lab=vdd}
T {W 40u: four in parallel 28 ohm at 0.85 V} 540 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 600 0 0 {name=Mdz2xp l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 0 {name=l37 lab=f2xp}
C {lab_pin.sym} 730 600 0 0 {name=l38 lab=dzx1_b}
C {lab_pin.sym} 770 630 0 0 {name=l39 lab=vcm}
C {lab_pin.sym} 770 600 0 0 {name=l40 lab=vss}
T {W 10u: 112 ohm at VCM} 790 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Mdp2xp l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l9001 lab=f2xp}
C {lab_pin.sym} 980 600 0 0 {name=l9002 lab=dpx1_n}
C {lab_pin.sym} 1020 570 0 0 {name=l9003 lab=vrefp}
C {lab_pin.sym} 1020 600 0 0 {name=l9004 lab=vdd}
T {W 48u: 106 ohm at VREFP, ss_cold, gate at VSS} 1040 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 600 0 0 {name=Mdn2xp l=0.13u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 570 0 0 {name=l9005 lab=f2xp}
C {lab_pin.sym} 1230 600 0 0 {name=l9006 lab=dnx1_v}
C {lab_pin.sym} 1270 630 0 0 {name=l9007 lab=vrefn}
C {lab_pin.sym} 1270 600 0 0 {name=l9008 lab=vss}
T {W 18u: 123 ohm at VREFN, ss_cold, gate at VDD} 1290 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=Mhcf3xp l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 720 0 0 {name=l49 lab=f3xp}
C {lab_pin.sym} 480 750 0 0 {name=l50 lab=hldx_b}
C {lab_pin.sym} 520 780 0 0 {name=l51 lab=voutp}
C {lab_pin.sym} 520 750 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 625 810 0 0 {name=MPhcf3xp l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 645 840 0 0 {name=l9105 lab=f3xp}
C {lab_pin.sym} 605 810 0 0 {name=l9106 lab=hldx_n}
C {lab_pin.sym} 645 780 0 0 {name=l9107 lab=voutp}
C {lab_pin.sym} 645 810 0 0 {name=l9108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 750 0 0 {name=Mdz3xp l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 720 0 0 {name=l53 lab=f3xp}
C {lab_pin.sym} 730 750 0 0 {name=l54 lab=dzx2_b}
C {lab_pin.sym} 770 780 0 0 {name=l55 lab=vcm}
C {lab_pin.sym} 770 750 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=Mdp3xp l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 780 0 0 {name=l9009 lab=f3xp}
C {lab_pin.sym} 980 750 0 0 {name=l9010 lab=dpx2_n}
C {lab_pin.sym} 1020 720 0 0 {name=l9011 lab=vrefp}
C {lab_pin.sym} 1020 750 0 0 {name=l9012 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 750 0 0 {name=Mdn3xp l=0.13u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 720 0 0 {name=l9013 lab=f3xp}
C {lab_pin.sym} 1230 750 0 0 {name=l9014 lab=dnx2_v}
C {lab_pin.sym} 1270 780 0 0 {name=l9015 lab=vrefn}
C {lab_pin.sym} 1270 750 0 0 {name=l9016 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=Mhcf4xp l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l65 lab=f4xp}
C {lab_pin.sym} 480 900 0 0 {name=l66 lab=hldx_b}
C {lab_pin.sym} 520 930 0 0 {name=l67 lab=voutp}
C {lab_pin.sym} 520 900 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 625 960 0 0 {name=MPhcf4xp l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 645 990 0 0 {name=l9109 lab=f4xp}
C {lab_pin.sym} 605 960 0 0 {name=l9110 lab=hldx_n}
C {lab_pin.sym} 645 930 0 0 {name=l9111 lab=voutp}
C {lab_pin.sym} 645 960 0 0 {name=l9112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 900 0 0 {name=Mdz4xp l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 870 0 0 {name=l69 lab=f4xp}
C {lab_pin.sym} 730 900 0 0 {name=l70 lab=dzx3_b}
C {lab_pin.sym} 770 930 0 0 {name=l71 lab=vcm}
C {lab_pin.sym} 770 900 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=Mdp4xp l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l9017 lab=f4xp}
C {lab_pin.sym} 980 900 0 0 {name=l9018 lab=dpx3_n}
C {lab_pin.sym} 1020 870 0 0 {name=l9019 lab=vrefp}
C {lab_pin.sym} 1020 900 0 0 {name=l9020 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 900 0 0 {name=Mdn4xp l=0.13u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 870 0 0 {name=l9021 lab=f4xp}
C {lab_pin.sym} 1230 900 0 0 {name=l9022 lab=dnx3_v}
C {lab_pin.sym} 1270 930 0 0 {name=l9023 lab=vrefn}
C {lab_pin.sym} 1270 900 0 0 {name=l9024 lab=vss}
C {capa.sym} 500 1100 0 0 {name=Cwsxp m=1 value=50f}
C {lab_pin.sym} 500 1070 0 0 {name=l81 lab=sxp}
C {lab_pin.sym} 500 1130 0 0 {name=l82 lab=vss}
T {wire load estimate, top plates and route to the pair} 530 1055 0 0 0.2 0.2 {}
C {capa.sym} 750 1100 0 0 {name=Cwbxp m=1 value=100f}
C {lab_pin.sym} 750 1070 0 0 {name=l83 lab=bcsxp}
C {lab_pin.sym} 750 1130 0 0 {name=l84 lab=vss}
T {wire load estimate, four bottom plates to substrate and route} 780 1055 0 0 0.2 0.2 {}
C {capa.sym} 500 1300 0 0 {name=Cwf1xp m=1 value=30f}
C {lab_pin.sym} 500 1270 0 0 {name=l85 lab=f1xp}
C {lab_pin.sym} 500 1330 0 0 {name=l86 lab=vss}
T {wire load estimate, bottom plate to substrate and route} 530 1255 0 0 0.2 0.2 {}
C {capa.sym} 750 1300 0 0 {name=Cwf2xp m=1 value=30f}
C {lab_pin.sym} 750 1270 0 0 {name=l87 lab=f2xp}
C {lab_pin.sym} 750 1330 0 0 {name=l88 lab=vss}
C {capa.sym} 1000 1300 0 0 {name=Cwf3xp m=1 value=30f}
C {lab_pin.sym} 1000 1270 0 0 {name=l89 lab=f3xp}
C {lab_pin.sym} 1000 1330 0 0 {name=l90 lab=vss}
C {capa.sym} 1250 1300 0 0 {name=Cwf4xp m=1 value=30f}
C {lab_pin.sym} 1250 1270 0 0 {name=l91 lab=f4xp}
C {lab_pin.sym} 1250 1330 0 0 {name=l92 lab=vss}
T {BANK X N SIDE} 1600 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CS1xn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l93 lab=sxn}
C {lab_pin.sym} 1600 30 0 0 {name=l94 lab=bcsxn}
T {50u x 50u: 3.75 pF, sigma 0.02% per unit} 1630 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1850 0 0 0 {name=CF1xn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1850 -30 0 0 {name=l95 lab=sxn}
C {lab_pin.sym} 1850 30 0 0 {name=l96 lab=f1xn}
C {sg13g2_pr/cap_cmim.sym} 1600 150 0 0 {name=CS2xn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 120 0 0 {name=l97 lab=sxn}
C {lab_pin.sym} 1600 180 0 0 {name=l98 lab=bcsxn}
C {sg13g2_pr/cap_cmim.sym} 1850 150 0 0 {name=CF2xn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1850 120 0 0 {name=l99 lab=sxn}
C {lab_pin.sym} 1850 180 0 0 {name=l100 lab=f2xn}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CS3xn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l101 lab=sxn}
C {lab_pin.sym} 1600 330 0 0 {name=l102 lab=bcsxn}
C {sg13g2_pr/cap_cmim.sym} 1850 300 0 0 {name=CF3xn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1850 270 0 0 {name=l103 lab=sxn}
C {lab_pin.sym} 1850 330 0 0 {name=l104 lab=f3xn}
C {sg13g2_pr/cap_cmim.sym} 1600 450 0 0 {name=CS4xn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 420 0 0 {name=l105 lab=sxn}
C {lab_pin.sym} 1600 480 0 0 {name=l106 lab=bcsxn}
C {sg13g2_pr/cap_cmim.sym} 1850 450 0 0 {name=CF4xn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1850 420 0 0 {name=l107 lab=sxn}
C {lab_pin.sym} 1850 480 0 0 {name=l108 lab=f4xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Mrstxn l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l109 lab=sxn}
C {lab_pin.sym} 2080 0 0 0 {name=l110 lab=rstx_b}
C {lab_pin.sym} 2120 30 0 0 {name=l111 lab=vcmi}
C {lab_pin.sym} 2120 0 0 0 {name=l112 lab=vss}
T {W 28u: 90 ohm at 0.7 V, ss_cold, VBST 1.5 V} 2140 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 150 0 0 {name=Mhcsxn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 120 0 0 {name=l113 lab=bcsxn}
C {lab_pin.sym} 2080 150 0 0 {name=l114 lab=hcsx_b}
C {lab_pin.sym} 2120 180 0 0 {name=l115 lab=vcm}
C {lab_pin.sym} 2120 150 0 0 {name=l116 lab=vss}
T {W 40u: 28 ohm at VCM, ss_cold} 2140 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=Msmpxn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l117 lab=f1xn}
C {lab_pin.sym} 2080 300 0 0 {name=l118 lab=smpx_b}
C {lab_pin.sym} 2120 330 0 0 {name=l119 lab=vcm}
C {lab_pin.sym} 2120 300 0 0 {name=l120 lab=vss}
T {W 10u: 112 ohm at VCM} 2140 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 450 0 0 {name=Mprcxn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 420 0 0 {name=l121 lab=f1xn}
C {lab_pin.sym} 2080 450 0 0 {name=l122 lab=prcx_b}
C {lab_pin.sym} 2120 480 0 0 {name=l123 lab=voutn}
C {lab_pin.sym} 2120 450 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2225 510 0 0 {name=MPprcxn l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2245 540 0 0 {name=l9113 lab=f1xn}
C {lab_pin.sym} 2205 510 0 0 {name=l9114 lab=prcx_n}
C {lab_pin.sym} 2245 480 0 0 {name=l9115 lab=voutn}
C {lab_pin.sym} 2245 510 0 0 {name=l9116 lab=vdd}
T {W 40u: 112 ohm at 0.85 V, ss_cold} 2140 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=Mhcf2xn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l125 lab=f2xn}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=hldx_b}
C {lab_pin.sym} 2120 630 0 0 {name=l127 lab=voutn}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2225 660 0 0 {name=MPhcf2xn l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2245 690 0 0 {name=l9117 lab=f2xn}
C {lab_pin.sym} 2205 660 0 0 {name=l9118 lab=hldx_n}
C {lab_pin.sym} 2245 630 0 0 {name=l9119 lab=voutn}
C {lab_pin.sym} 2245 660 0 0 {name=l9120 lab=vdd}
T {W 40u: four in parallel 28 ohm at 0.85 V} 2140 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 600 0 0 {name=Mdz2xn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 570 0 0 {name=l129 lab=f2xn}
C {lab_pin.sym} 2330 600 0 0 {name=l130 lab=dzx1_b}
C {lab_pin.sym} 2370 630 0 0 {name=l131 lab=vcm}
C {lab_pin.sym} 2370 600 0 0 {name=l132 lab=vss}
T {W 10u: 112 ohm at VCM} 2390 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=Mdp2xn l=0.13u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l9025 lab=f2xn}
C {lab_pin.sym} 2580 600 0 0 {name=l9026 lab=dpx1_v}
C {lab_pin.sym} 2620 630 0 0 {name=l9027 lab=vrefn}
C {lab_pin.sym} 2620 600 0 0 {name=l9028 lab=vss}
T {W 18u: 123 ohm at VREFN, ss_cold, gate at VDD} 2640 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 600 0 0 {name=Mdn2xn l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 630 0 0 {name=l9029 lab=f2xn}
C {lab_pin.sym} 2830 600 0 0 {name=l9030 lab=dnx1_n}
C {lab_pin.sym} 2870 570 0 0 {name=l9031 lab=vrefp}
C {lab_pin.sym} 2870 600 0 0 {name=l9032 lab=vdd}
T {W 48u: 106 ohm at VREFP, ss_cold, gate at VSS} 2890 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 750 0 0 {name=Mhcf3xn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 720 0 0 {name=l141 lab=f3xn}
C {lab_pin.sym} 2080 750 0 0 {name=l142 lab=hldx_b}
C {lab_pin.sym} 2120 780 0 0 {name=l143 lab=voutn}
C {lab_pin.sym} 2120 750 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2225 810 0 0 {name=MPhcf3xn l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2245 840 0 0 {name=l9121 lab=f3xn}
C {lab_pin.sym} 2205 810 0 0 {name=l9122 lab=hldx_n}
C {lab_pin.sym} 2245 780 0 0 {name=l9123 lab=voutn}
C {lab_pin.sym} 2245 810 0 0 {name=l9124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 750 0 0 {name=Mdz3xn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 720 0 0 {name=l145 lab=f3xn}
C {lab_pin.sym} 2330 750 0 0 {name=l146 lab=dzx2_b}
C {lab_pin.sym} 2370 780 0 0 {name=l147 lab=vcm}
C {lab_pin.sym} 2370 750 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 750 0 0 {name=Mdp3xn l=0.13u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 720 0 0 {name=l9033 lab=f3xn}
C {lab_pin.sym} 2580 750 0 0 {name=l9034 lab=dpx2_v}
C {lab_pin.sym} 2620 780 0 0 {name=l9035 lab=vrefn}
C {lab_pin.sym} 2620 750 0 0 {name=l9036 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 750 0 0 {name=Mdn3xn l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 780 0 0 {name=l9037 lab=f3xn}
C {lab_pin.sym} 2830 750 0 0 {name=l9038 lab=dnx2_n}
C {lab_pin.sym} 2870 720 0 0 {name=l9039 lab=vrefp}
C {lab_pin.sym} 2870 750 0 0 {name=l9040 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=Mhcf4xn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l157 lab=f4xn}
C {lab_pin.sym} 2080 900 0 0 {name=l158 lab=hldx_b}
C {lab_pin.sym} 2120 930 0 0 {name=l159 lab=voutn}
C {lab_pin.sym} 2120 900 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2225 960 0 0 {name=MPhcf4xn l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2245 990 0 0 {name=l9125 lab=f4xn}
C {lab_pin.sym} 2205 960 0 0 {name=l9126 lab=hldx_n}
C {lab_pin.sym} 2245 930 0 0 {name=l9127 lab=voutn}
C {lab_pin.sym} 2245 960 0 0 {name=l9128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 900 0 0 {name=Mdz4xn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 870 0 0 {name=l161 lab=f4xn}
C {lab_pin.sym} 2330 900 0 0 {name=l162 lab=dzx3_b}
C {lab_pin.sym} 2370 930 0 0 {name=l163 lab=vcm}
C {lab_pin.sym} 2370 900 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 900 0 0 {name=Mdp4xn l=0.13u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 870 0 0 {name=l9041 lab=f4xn}
C {lab_pin.sym} 2580 900 0 0 {name=l9042 lab=dpx3_v}
C {lab_pin.sym} 2620 930 0 0 {name=l9043 lab=vrefn}
C {lab_pin.sym} 2620 900 0 0 {name=l9044 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 900 0 0 {name=Mdn4xn l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 930 0 0 {name=l9045 lab=f4xn}
C {lab_pin.sym} 2830 900 0 0 {name=l9046 lab=dnx3_n}
C {lab_pin.sym} 2870 870 0 0 {name=l9047 lab=vrefp}
C {lab_pin.sym} 2870 900 0 0 {name=l9048 lab=vdd}
C {capa.sym} 2100 1100 0 0 {name=Cwsxn m=1 value=50f}
C {lab_pin.sym} 2100 1070 0 0 {name=l173 lab=sxn}
C {lab_pin.sym} 2100 1130 0 0 {name=l174 lab=vss}
T {wire load estimate, top plates and route to the pair} 2130 1055 0 0 0.2 0.2 {}
C {capa.sym} 2350 1100 0 0 {name=Cwbxn m=1 value=100f}
C {lab_pin.sym} 2350 1070 0 0 {name=l175 lab=bcsxn}
C {lab_pin.sym} 2350 1130 0 0 {name=l176 lab=vss}
T {wire load estimate, four bottom plates to substrate and route} 2380 1055 0 0 0.2 0.2 {}
C {capa.sym} 2100 1300 0 0 {name=Cwf1xn m=1 value=30f}
C {lab_pin.sym} 2100 1270 0 0 {name=l177 lab=f1xn}
C {lab_pin.sym} 2100 1330 0 0 {name=l178 lab=vss}
T {wire load estimate, bottom plate to substrate and route} 2130 1255 0 0 0.2 0.2 {}
C {capa.sym} 2350 1300 0 0 {name=Cwf2xn m=1 value=30f}
C {lab_pin.sym} 2350 1270 0 0 {name=l179 lab=f2xn}
C {lab_pin.sym} 2350 1330 0 0 {name=l180 lab=vss}
C {capa.sym} 2600 1300 0 0 {name=Cwf3xn m=1 value=30f}
C {lab_pin.sym} 2600 1270 0 0 {name=l181 lab=f3xn}
C {lab_pin.sym} 2600 1330 0 0 {name=l182 lab=vss}
C {capa.sym} 2850 1300 0 0 {name=Cwf4xn m=1 value=30f}
C {lab_pin.sym} 2850 1270 0 0 {name=l183 lab=f4xn}
C {lab_pin.sym} 2850 1330 0 0 {name=l184 lab=vss}
T {BANK Y P SIDE} 3200 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=CS1yp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l185 lab=syp}
C {lab_pin.sym} 3200 30 0 0 {name=l186 lab=bcsyp}
T {50u x 50u: 3.75 pF, sigma 0.02% per unit} 3230 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3450 0 0 0 {name=CF1yp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3450 -30 0 0 {name=l187 lab=syp}
C {lab_pin.sym} 3450 30 0 0 {name=l188 lab=f1yp}
C {sg13g2_pr/cap_cmim.sym} 3200 150 0 0 {name=CS2yp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 120 0 0 {name=l189 lab=syp}
C {lab_pin.sym} 3200 180 0 0 {name=l190 lab=bcsyp}
C {sg13g2_pr/cap_cmim.sym} 3450 150 0 0 {name=CF2yp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3450 120 0 0 {name=l191 lab=syp}
C {lab_pin.sym} 3450 180 0 0 {name=l192 lab=f2yp}
C {sg13g2_pr/cap_cmim.sym} 3200 300 0 0 {name=CS3yp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 270 0 0 {name=l193 lab=syp}
C {lab_pin.sym} 3200 330 0 0 {name=l194 lab=bcsyp}
C {sg13g2_pr/cap_cmim.sym} 3450 300 0 0 {name=CF3yp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3450 270 0 0 {name=l195 lab=syp}
C {lab_pin.sym} 3450 330 0 0 {name=l196 lab=f3yp}
C {sg13g2_pr/cap_cmim.sym} 3200 450 0 0 {name=CS4yp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 420 0 0 {name=l197 lab=syp}
C {lab_pin.sym} 3200 480 0 0 {name=l198 lab=bcsyp}
C {sg13g2_pr/cap_cmim.sym} 3450 450 0 0 {name=CF4yp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3450 420 0 0 {name=l199 lab=syp}
C {lab_pin.sym} 3450 480 0 0 {name=l200 lab=f4yp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 0 0 0 {name=Mrstyp l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 0 {name=l201 lab=syp}
C {lab_pin.sym} 3680 0 0 0 {name=l202 lab=rsty_b}
C {lab_pin.sym} 3720 30 0 0 {name=l203 lab=vcmi}
C {lab_pin.sym} 3720 0 0 0 {name=l204 lab=vss}
T {W 28u: 90 ohm at 0.7 V, ss_cold, VBST 1.5 V} 3740 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 150 0 0 {name=Mhcsyp l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 120 0 0 {name=l205 lab=bcsyp}
C {lab_pin.sym} 3680 150 0 0 {name=l206 lab=hcsy_b}
C {lab_pin.sym} 3720 180 0 0 {name=l207 lab=vcm}
C {lab_pin.sym} 3720 150 0 0 {name=l208 lab=vss}
T {W 40u: 28 ohm at VCM, ss_cold} 3740 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 300 0 0 {name=Msmpyp l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 270 0 0 {name=l209 lab=f1yp}
C {lab_pin.sym} 3680 300 0 0 {name=l210 lab=smpy_b}
C {lab_pin.sym} 3720 330 0 0 {name=l211 lab=vcm}
C {lab_pin.sym} 3720 300 0 0 {name=l212 lab=vss}
T {W 10u: 112 ohm at VCM} 3740 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 450 0 0 {name=Mprcyp l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 420 0 0 {name=l213 lab=f1yp}
C {lab_pin.sym} 3680 450 0 0 {name=l214 lab=prcy_b}
C {lab_pin.sym} 3720 480 0 0 {name=l215 lab=voutp}
C {lab_pin.sym} 3720 450 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3825 510 0 0 {name=MPprcyp l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3845 540 0 0 {name=l9129 lab=f1yp}
C {lab_pin.sym} 3805 510 0 0 {name=l9130 lab=prcy_n}
C {lab_pin.sym} 3845 480 0 0 {name=l9131 lab=voutp}
C {lab_pin.sym} 3845 510 0 0 {name=l9132 lab=vdd}
T {W 40u: 112 ohm at 0.85 V, ss_cold} 3740 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 600 0 0 {name=Mhcf2yp l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 570 0 0 {name=l217 lab=f2yp}
C {lab_pin.sym} 3680 600 0 0 {name=l218 lab=hldy_b}
C {lab_pin.sym} 3720 630 0 0 {name=l219 lab=voutp}
C {lab_pin.sym} 3720 600 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3825 660 0 0 {name=MPhcf2yp l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3845 690 0 0 {name=l9133 lab=f2yp}
C {lab_pin.sym} 3805 660 0 0 {name=l9134 lab=hldy_n}
C {lab_pin.sym} 3845 630 0 0 {name=l9135 lab=voutp}
C {lab_pin.sym} 3845 660 0 0 {name=l9136 lab=vdd}
T {W 40u: four in parallel 28 ohm at 0.85 V} 3740 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 600 0 0 {name=Mdz2yp l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 570 0 0 {name=l221 lab=f2yp}
C {lab_pin.sym} 3930 600 0 0 {name=l222 lab=dzy1_b}
C {lab_pin.sym} 3970 630 0 0 {name=l223 lab=vcm}
C {lab_pin.sym} 3970 600 0 0 {name=l224 lab=vss}
T {W 10u: 112 ohm at VCM} 3990 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 600 0 0 {name=Mdp2yp l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 630 0 0 {name=l9049 lab=f2yp}
C {lab_pin.sym} 4180 600 0 0 {name=l9050 lab=dpy1_n}
C {lab_pin.sym} 4220 570 0 0 {name=l9051 lab=vrefp}
C {lab_pin.sym} 4220 600 0 0 {name=l9052 lab=vdd}
T {W 48u: 106 ohm at VREFP, ss_cold, gate at VSS} 4240 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4450 600 0 0 {name=Mdn2yp l=0.13u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4470 570 0 0 {name=l9053 lab=f2yp}
C {lab_pin.sym} 4430 600 0 0 {name=l9054 lab=dny1_v}
C {lab_pin.sym} 4470 630 0 0 {name=l9055 lab=vrefn}
C {lab_pin.sym} 4470 600 0 0 {name=l9056 lab=vss}
T {W 18u: 123 ohm at VREFN, ss_cold, gate at VDD} 4490 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 750 0 0 {name=Mhcf3yp l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 720 0 0 {name=l233 lab=f3yp}
C {lab_pin.sym} 3680 750 0 0 {name=l234 lab=hldy_b}
C {lab_pin.sym} 3720 780 0 0 {name=l235 lab=voutp}
C {lab_pin.sym} 3720 750 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3825 810 0 0 {name=MPhcf3yp l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3845 840 0 0 {name=l9137 lab=f3yp}
C {lab_pin.sym} 3805 810 0 0 {name=l9138 lab=hldy_n}
C {lab_pin.sym} 3845 780 0 0 {name=l9139 lab=voutp}
C {lab_pin.sym} 3845 810 0 0 {name=l9140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 750 0 0 {name=Mdz3yp l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 720 0 0 {name=l237 lab=f3yp}
C {lab_pin.sym} 3930 750 0 0 {name=l238 lab=dzy2_b}
C {lab_pin.sym} 3970 780 0 0 {name=l239 lab=vcm}
C {lab_pin.sym} 3970 750 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 750 0 0 {name=Mdp3yp l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 780 0 0 {name=l9057 lab=f3yp}
C {lab_pin.sym} 4180 750 0 0 {name=l9058 lab=dpy2_n}
C {lab_pin.sym} 4220 720 0 0 {name=l9059 lab=vrefp}
C {lab_pin.sym} 4220 750 0 0 {name=l9060 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4450 750 0 0 {name=Mdn3yp l=0.13u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4470 720 0 0 {name=l9061 lab=f3yp}
C {lab_pin.sym} 4430 750 0 0 {name=l9062 lab=dny2_v}
C {lab_pin.sym} 4470 780 0 0 {name=l9063 lab=vrefn}
C {lab_pin.sym} 4470 750 0 0 {name=l9064 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 900 0 0 {name=Mhcf4yp l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 870 0 0 {name=l249 lab=f4yp}
C {lab_pin.sym} 3680 900 0 0 {name=l250 lab=hldy_b}
C {lab_pin.sym} 3720 930 0 0 {name=l251 lab=voutp}
C {lab_pin.sym} 3720 900 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3825 960 0 0 {name=MPhcf4yp l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3845 990 0 0 {name=l9141 lab=f4yp}
C {lab_pin.sym} 3805 960 0 0 {name=l9142 lab=hldy_n}
C {lab_pin.sym} 3845 930 0 0 {name=l9143 lab=voutp}
C {lab_pin.sym} 3845 960 0 0 {name=l9144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 900 0 0 {name=Mdz4yp l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 870 0 0 {name=l253 lab=f4yp}
C {lab_pin.sym} 3930 900 0 0 {name=l254 lab=dzy3_b}
C {lab_pin.sym} 3970 930 0 0 {name=l255 lab=vcm}
C {lab_pin.sym} 3970 900 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 900 0 0 {name=Mdp4yp l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 930 0 0 {name=l9065 lab=f4yp}
C {lab_pin.sym} 4180 900 0 0 {name=l9066 lab=dpy3_n}
C {lab_pin.sym} 4220 870 0 0 {name=l9067 lab=vrefp}
C {lab_pin.sym} 4220 900 0 0 {name=l9068 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4450 900 0 0 {name=Mdn4yp l=0.13u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4470 870 0 0 {name=l9069 lab=f4yp}
C {lab_pin.sym} 4430 900 0 0 {name=l9070 lab=dny3_v}
C {lab_pin.sym} 4470 930 0 0 {name=l9071 lab=vrefn}
C {lab_pin.sym} 4470 900 0 0 {name=l9072 lab=vss}
C {capa.sym} 3700 1100 0 0 {name=Cwsyp m=1 value=50f}
C {lab_pin.sym} 3700 1070 0 0 {name=l265 lab=syp}
C {lab_pin.sym} 3700 1130 0 0 {name=l266 lab=vss}
T {wire load estimate, top plates and route to the pair} 3730 1055 0 0 0.2 0.2 {}
C {capa.sym} 3950 1100 0 0 {name=Cwbyp m=1 value=100f}
C {lab_pin.sym} 3950 1070 0 0 {name=l267 lab=bcsyp}
C {lab_pin.sym} 3950 1130 0 0 {name=l268 lab=vss}
T {wire load estimate, four bottom plates to substrate and route} 3980 1055 0 0 0.2 0.2 {}
C {capa.sym} 3700 1300 0 0 {name=Cwf1yp m=1 value=30f}
C {lab_pin.sym} 3700 1270 0 0 {name=l269 lab=f1yp}
C {lab_pin.sym} 3700 1330 0 0 {name=l270 lab=vss}
T {wire load estimate, bottom plate to substrate and route} 3730 1255 0 0 0.2 0.2 {}
C {capa.sym} 3950 1300 0 0 {name=Cwf2yp m=1 value=30f}
C {lab_pin.sym} 3950 1270 0 0 {name=l271 lab=f2yp}
C {lab_pin.sym} 3950 1330 0 0 {name=l272 lab=vss}
C {capa.sym} 4200 1300 0 0 {name=Cwf3yp m=1 value=30f}
C {lab_pin.sym} 4200 1270 0 0 {name=l273 lab=f3yp}
C {lab_pin.sym} 4200 1330 0 0 {name=l274 lab=vss}
C {capa.sym} 4450 1300 0 0 {name=Cwf4yp m=1 value=30f}
C {lab_pin.sym} 4450 1270 0 0 {name=l275 lab=f4yp}
C {lab_pin.sym} 4450 1330 0 0 {name=l276 lab=vss}
T {BANK Y N SIDE} 4800 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 4800 0 0 0 {name=CS1yn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 0 {name=l277 lab=syn}
C {lab_pin.sym} 4800 30 0 0 {name=l278 lab=bcsyn}
T {50u x 50u: 3.75 pF, sigma 0.02% per unit} 4830 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5050 0 0 0 {name=CF1yn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5050 -30 0 0 {name=l279 lab=syn}
C {lab_pin.sym} 5050 30 0 0 {name=l280 lab=f1yn}
C {sg13g2_pr/cap_cmim.sym} 4800 150 0 0 {name=CS2yn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 120 0 0 {name=l281 lab=syn}
C {lab_pin.sym} 4800 180 0 0 {name=l282 lab=bcsyn}
C {sg13g2_pr/cap_cmim.sym} 5050 150 0 0 {name=CF2yn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5050 120 0 0 {name=l283 lab=syn}
C {lab_pin.sym} 5050 180 0 0 {name=l284 lab=f2yn}
C {sg13g2_pr/cap_cmim.sym} 4800 300 0 0 {name=CS3yn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 270 0 0 {name=l285 lab=syn}
C {lab_pin.sym} 4800 330 0 0 {name=l286 lab=bcsyn}
C {sg13g2_pr/cap_cmim.sym} 5050 300 0 0 {name=CF3yn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5050 270 0 0 {name=l287 lab=syn}
C {lab_pin.sym} 5050 330 0 0 {name=l288 lab=f3yn}
C {sg13g2_pr/cap_cmim.sym} 4800 450 0 0 {name=CS4yn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 420 0 0 {name=l289 lab=syn}
C {lab_pin.sym} 4800 480 0 0 {name=l290 lab=bcsyn}
C {sg13g2_pr/cap_cmim.sym} 5050 450 0 0 {name=CF4yn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5050 420 0 0 {name=l291 lab=syn}
C {lab_pin.sym} 5050 480 0 0 {name=l292 lab=f4yn}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 0 0 0 {name=Mrstyn l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 -30 0 0 {name=l293 lab=syn}
C {lab_pin.sym} 5280 0 0 0 {name=l294 lab=rsty_b}
C {lab_pin.sym} 5320 30 0 0 {name=l295 lab=vcmi}
C {lab_pin.sym} 5320 0 0 0 {name=l296 lab=vss}
T {W 28u: 90 ohm at 0.7 V, ss_cold, VBST 1.5 V} 5340 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 150 0 0 {name=Mhcsyn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 120 0 0 {name=l297 lab=bcsyn}
C {lab_pin.sym} 5280 150 0 0 {name=l298 lab=hcsy_b}
C {lab_pin.sym} 5320 180 0 0 {name=l299 lab=vcm}
C {lab_pin.sym} 5320 150 0 0 {name=l300 lab=vss}
T {W 40u: 28 ohm at VCM, ss_cold} 5340 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 300 0 0 {name=Msmpyn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 270 0 0 {name=l301 lab=f1yn}
C {lab_pin.sym} 5280 300 0 0 {name=l302 lab=smpy_b}
C {lab_pin.sym} 5320 330 0 0 {name=l303 lab=vcm}
C {lab_pin.sym} 5320 300 0 0 {name=l304 lab=vss}
T {W 10u: 112 ohm at VCM} 5340 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 450 0 0 {name=Mprcyn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 420 0 0 {name=l305 lab=f1yn}
C {lab_pin.sym} 5280 450 0 0 {name=l306 lab=prcy_b}
C {lab_pin.sym} 5320 480 0 0 {name=l307 lab=voutn}
C {lab_pin.sym} 5320 450 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5425 510 0 0 {name=MPprcyn l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5445 540 0 0 {name=l9145 lab=f1yn}
C {lab_pin.sym} 5405 510 0 0 {name=l9146 lab=prcy_n}
C {lab_pin.sym} 5445 480 0 0 {name=l9147 lab=voutn}
C {lab_pin.sym} 5445 510 0 0 {name=l9148 lab=vdd}
T {W 40u: 112 ohm at 0.85 V, ss_cold} 5340 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 600 0 0 {name=Mhcf2yn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 570 0 0 {name=l309 lab=f2yn}
C {lab_pin.sym} 5280 600 0 0 {name=l310 lab=hldy_b}
C {lab_pin.sym} 5320 630 0 0 {name=l311 lab=voutn}
C {lab_pin.sym} 5320 600 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5425 660 0 0 {name=MPhcf2yn l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5445 690 0 0 {name=l9149 lab=f2yn}
C {lab_pin.sym} 5405 660 0 0 {name=l9150 lab=hldy_n}
C {lab_pin.sym} 5445 630 0 0 {name=l9151 lab=voutn}
C {lab_pin.sym} 5445 660 0 0 {name=l9152 lab=vdd}
T {W 40u: four in parallel 28 ohm at 0.85 V} 5340 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5550 600 0 0 {name=Mdz2yn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5570 570 0 0 {name=l313 lab=f2yn}
C {lab_pin.sym} 5530 600 0 0 {name=l314 lab=dzy1_b}
C {lab_pin.sym} 5570 630 0 0 {name=l315 lab=vcm}
C {lab_pin.sym} 5570 600 0 0 {name=l316 lab=vss}
T {W 10u: 112 ohm at VCM} 5590 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 600 0 0 {name=Mdp2yn l=0.13u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 570 0 0 {name=l9073 lab=f2yn}
C {lab_pin.sym} 5780 600 0 0 {name=l9074 lab=dpy1_v}
C {lab_pin.sym} 5820 630 0 0 {name=l9075 lab=vrefn}
C {lab_pin.sym} 5820 600 0 0 {name=l9076 lab=vss}
T {W 18u: 123 ohm at VREFN, ss_cold, gate at VDD} 5840 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6050 600 0 0 {name=Mdn2yn l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6070 630 0 0 {name=l9077 lab=f2yn}
C {lab_pin.sym} 6030 600 0 0 {name=l9078 lab=dny1_n}
C {lab_pin.sym} 6070 570 0 0 {name=l9079 lab=vrefp}
C {lab_pin.sym} 6070 600 0 0 {name=l9080 lab=vdd}
T {W 48u: 106 ohm at VREFP, ss_cold, gate at VSS} 6090 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 750 0 0 {name=Mhcf3yn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 720 0 0 {name=l325 lab=f3yn}
C {lab_pin.sym} 5280 750 0 0 {name=l326 lab=hldy_b}
C {lab_pin.sym} 5320 780 0 0 {name=l327 lab=voutn}
C {lab_pin.sym} 5320 750 0 0 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5425 810 0 0 {name=MPhcf3yn l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5445 840 0 0 {name=l9153 lab=f3yn}
C {lab_pin.sym} 5405 810 0 0 {name=l9154 lab=hldy_n}
C {lab_pin.sym} 5445 780 0 0 {name=l9155 lab=voutn}
C {lab_pin.sym} 5445 810 0 0 {name=l9156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5550 750 0 0 {name=Mdz3yn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5570 720 0 0 {name=l329 lab=f3yn}
C {lab_pin.sym} 5530 750 0 0 {name=l330 lab=dzy2_b}
C {lab_pin.sym} 5570 780 0 0 {name=l331 lab=vcm}
C {lab_pin.sym} 5570 750 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 750 0 0 {name=Mdp3yn l=0.13u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 720 0 0 {name=l9081 lab=f3yn}
C {lab_pin.sym} 5780 750 0 0 {name=l9082 lab=dpy2_v}
C {lab_pin.sym} 5820 780 0 0 {name=l9083 lab=vrefn}
C {lab_pin.sym} 5820 750 0 0 {name=l9084 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6050 750 0 0 {name=Mdn3yn l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6070 780 0 0 {name=l9085 lab=f3yn}
C {lab_pin.sym} 6030 750 0 0 {name=l9086 lab=dny2_n}
C {lab_pin.sym} 6070 720 0 0 {name=l9087 lab=vrefp}
C {lab_pin.sym} 6070 750 0 0 {name=l9088 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 900 0 0 {name=Mhcf4yn l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 870 0 0 {name=l341 lab=f4yn}
C {lab_pin.sym} 5280 900 0 0 {name=l342 lab=hldy_b}
C {lab_pin.sym} 5320 930 0 0 {name=l343 lab=voutn}
C {lab_pin.sym} 5320 900 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5425 960 0 0 {name=MPhcf4yn l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5445 990 0 0 {name=l9157 lab=f4yn}
C {lab_pin.sym} 5405 960 0 0 {name=l9158 lab=hldy_n}
C {lab_pin.sym} 5445 930 0 0 {name=l9159 lab=voutn}
C {lab_pin.sym} 5445 960 0 0 {name=l9160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5550 900 0 0 {name=Mdz4yn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5570 870 0 0 {name=l345 lab=f4yn}
C {lab_pin.sym} 5530 900 0 0 {name=l346 lab=dzy3_b}
C {lab_pin.sym} 5570 930 0 0 {name=l347 lab=vcm}
C {lab_pin.sym} 5570 900 0 0 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 900 0 0 {name=Mdp4yn l=0.13u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 870 0 0 {name=l9089 lab=f4yn}
C {lab_pin.sym} 5780 900 0 0 {name=l9090 lab=dpy3_v}
C {lab_pin.sym} 5820 930 0 0 {name=l9091 lab=vrefn}
C {lab_pin.sym} 5820 900 0 0 {name=l9092 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6050 900 0 0 {name=Mdn4yn l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6070 930 0 0 {name=l9093 lab=f4yn}
C {lab_pin.sym} 6030 900 0 0 {name=l9094 lab=dny3_n}
C {lab_pin.sym} 6070 870 0 0 {name=l9095 lab=vrefp}
C {lab_pin.sym} 6070 900 0 0 {name=l9096 lab=vdd}
C {capa.sym} 5300 1100 0 0 {name=Cwsyn m=1 value=50f}
C {lab_pin.sym} 5300 1070 0 0 {name=l357 lab=syn}
C {lab_pin.sym} 5300 1130 0 0 {name=l358 lab=vss}
T {wire load estimate, top plates and route to the pair} 5330 1055 0 0 0.2 0.2 {}
C {capa.sym} 5550 1100 0 0 {name=Cwbyn m=1 value=100f}
C {lab_pin.sym} 5550 1070 0 0 {name=l359 lab=bcsyn}
C {lab_pin.sym} 5550 1130 0 0 {name=l360 lab=vss}
T {wire load estimate, four bottom plates to substrate and route} 5580 1055 0 0 0.2 0.2 {}
C {capa.sym} 5300 1300 0 0 {name=Cwf1yn m=1 value=30f}
C {lab_pin.sym} 5300 1270 0 0 {name=l361 lab=f1yn}
C {lab_pin.sym} 5300 1330 0 0 {name=l362 lab=vss}
T {wire load estimate, bottom plate to substrate and route} 5330 1255 0 0 0.2 0.2 {}
C {capa.sym} 5550 1300 0 0 {name=Cwf2yn m=1 value=30f}
C {lab_pin.sym} 5550 1270 0 0 {name=l363 lab=f2yn}
C {lab_pin.sym} 5550 1330 0 0 {name=l364 lab=vss}
C {capa.sym} 5800 1300 0 0 {name=Cwf3yn m=1 value=30f}
C {lab_pin.sym} 5800 1270 0 0 {name=l365 lab=f3yn}
C {lab_pin.sym} 5800 1330 0 0 {name=l366 lab=vss}
C {capa.sym} 6050 1300 0 0 {name=Cwf4yn m=1 value=30f}
C {lab_pin.sym} 6050 1270 0 0 {name=l367 lab=f4yn}
C {lab_pin.sym} 6050 1330 0 0 {name=l368 lab=vss}
C {capa.sym} 6400 100 0 0 {name=Cwop m=1 value=100f}
C {lab_pin.sym} 6400 70 0 0 {name=l369 lab=voutp}
C {lab_pin.sym} 6400 130 0 0 {name=l370 lab=vss}
T {wire load estimate, output route across both banks} 6430 55 0 0 0.2 0.2 {}
C {capa.sym} 6400 300 0 0 {name=Cwon m=1 value=100f}
C {lab_pin.sym} 6400 270 0 0 {name=l371 lab=voutn}
C {lab_pin.sym} 6400 330 0 0 {name=l372 lab=vss}
T {DUMMY UNITS} 6700 -100 0 0 0.4 0.4 {}
T {One at each end of the p row and of the n row, both plates on VSS.} 6700 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6700 0 0 0 {name=CDUM1p model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6700 -30 0 0 {name=l9301 lab=vss}
C {lab_pin.sym} 6700 30 0 0 {name=l9302 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 6900 0 0 0 {name=CDUM2p model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6900 -30 0 0 {name=l9303 lab=vss}
C {lab_pin.sym} 6900 30 0 0 {name=l9304 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 6700 150 0 0 {name=CDUM1n model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6700 120 0 0 {name=l9305 lab=vss}
C {lab_pin.sym} 6700 180 0 0 {name=l9306 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 6900 150 0 0 {name=CDUM2n model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6900 120 0 0 {name=l9307 lab=vss}
C {lab_pin.sym} 6900 180 0 0 {name=l9308 lab=vss}
T {50u x 50u: as a unit, so the outer units see a neighbour} 6740 -20 0 0 0.2 0.2 {}
T {50u x 50u: as a unit, so the outer units see a neighbour} 6940 -20 0 0 0.2 0.2 {}
T {50u x 50u: as a unit, so the outer units see a neighbour} 6740 130 0 0 0.2 0.2 {}
T {50u x 50u: as a unit, so the outer units see a neighbour} 6940 130 0 0 0.2 0.2 {}
