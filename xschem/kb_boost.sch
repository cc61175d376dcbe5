v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 0 0 0 {name=p1 lab=ckp}
C {ipin.sym} -1200 20 0 0 {name=p83 lab=strobe}
C {ipin.sym} -1200 40 0 0 {name=p2 lab=run}
C {ipin.sym} -1200 80 0 0 {name=p3 lab=rstx}
C {ipin.sym} -1200 120 0 0 {name=p4 lab=hldx}
C {ipin.sym} -1200 160 0 0 {name=p5 lab=prcx}
C {ipin.sym} -1200 200 0 0 {name=p6 lab=smpx}
C {ipin.sym} -1200 240 0 0 {name=p7 lab=dpx1}
C {ipin.sym} -1200 280 0 0 {name=p8 lab=dpx2}
C {ipin.sym} -1200 320 0 0 {name=p9 lab=dpx3}
C {ipin.sym} -1200 360 0 0 {name=p10 lab=dnx1}
C {ipin.sym} -1200 400 0 0 {name=p11 lab=dnx2}
C {ipin.sym} -1200 440 0 0 {name=p12 lab=dnx3}
C {ipin.sym} -1200 480 0 0 {name=p13 lab=dzx1}
C {ipin.sym} -1200 520 0 0 {name=p14 lab=dzx2}
C {ipin.sym} -1200 560 0 0 {name=p15 lab=dzx3}
C {ipin.sym} -1200 600 0 0 {name=p16 lab=rsty}
C {ipin.sym} -1200 640 0 0 {name=p17 lab=hldy}
C {ipin.sym} -1200 680 0 0 {name=p18 lab=prcy}
C {ipin.sym} -1200 720 0 0 {name=p19 lab=smpy}
C {ipin.sym} -1200 760 0 0 {name=p20 lab=dpy1}
C {ipin.sym} -1200 800 0 0 {name=p21 lab=dpy2}
C {ipin.sym} -1200 840 0 0 {name=p22 lab=dpy3}
C {ipin.sym} -1200 880 0 0 {name=p23 lab=dny1}
C {ipin.sym} -1200 920 0 0 {name=p24 lab=dny2}
C {ipin.sym} -1200 960 0 0 {name=p25 lab=dny3}
C {ipin.sym} -1200 1000 0 0 {name=p26 lab=dzy1}
C {ipin.sym} -1200 1040 0 0 {name=p27 lab=dzy2}
C {ipin.sym} -1200 1080 0 0 {name=p28 lab=dzy3}
C {ipin.sym} -1200 1120 0 0 {name=p29 lab=cm1}
C {ipin.sym} -1200 1160 0 0 {name=p30 lab=cm2}
C {ipin.sym} -1200 1200 0 0 {name=p31 lab=hcsx}
C {ipin.sym} -1200 1240 0 0 {name=p32 lab=hcsy}
C {ipin.sym} -1200 1280 0 0 {name=p33 lab=vref}
C {opin.sym} -1200 1320 0 0 {name=p34 lab=rstx_b}
C {opin.sym} -1200 1360 0 0 {name=p35 lab=hldx_b}
C {opin.sym} -1200 1400 0 0 {name=p36 lab=prcx_b}
C {opin.sym} -1200 1440 0 0 {name=p37 lab=smpx_b}
C {opin.sym} -1200 1480 0 0 {name=p38 lab=hldx_n}
C {opin.sym} -1200 1520 0 0 {name=p39 lab=prcx_n}
C {opin.sym} -1200 1560 0 0 {name=p40 lab=dpx1_n}
C {opin.sym} -1200 1600 0 0 {name=p41 lab=dpx2_n}
C {opin.sym} -1200 1640 0 0 {name=p42 lab=dpx3_n}
C {opin.sym} -1200 1680 0 0 {name=p43 lab=dnx1_n}
C {opin.sym} -1200 1720 0 0 {name=p44 lab=dnx2_n}
C {opin.sym} -1200 1760 0 0 {name=p45 lab=dnx3_n}
C {opin.sym} -1200 1800 0 0 {name=p46 lab=dpx1_v}
C {opin.sym} -1200 1840 0 0 {name=p47 lab=dpx2_v}
C {opin.sym} -1200 1880 0 0 {name=p48 lab=dpx3_v}
C {opin.sym} -1200 1920 0 0 {name=p49 lab=dnx1_v}
C {opin.sym} -1200 1960 0 0 {name=p50 lab=dnx2_v}
C {opin.sym} -1200 2000 0 0 {name=p51 lab=dnx3_v}
C {opin.sym} -1200 2040 0 0 {name=p52 lab=dzx1_b}
C {opin.sym} -1200 2080 0 0 {name=p53 lab=dzx2_b}
C {opin.sym} -1200 2120 0 0 {name=p54 lab=dzx3_b}
C {opin.sym} -1200 2160 0 0 {name=p55 lab=rsty_b}
C {opin.sym} -1200 2200 0 0 {name=p56 lab=hldy_b}
C {opin.sym} -1200 2240 0 0 {name=p57 lab=prcy_b}
C {opin.sym} -1200 2280 0 0 {name=p58 lab=smpy_b}
C {opin.sym} -1200 2320 0 0 {name=p59 lab=hldy_n}
C {opin.sym} -1200 2360 0 0 {name=p60 lab=prcy_n}
C {opin.sym} -1200 2400 0 0 {name=p61 lab=dpy1_n}
C {opin.sym} -1200 2440 0 0 {name=p62 lab=dpy2_n}
C {opin.sym} -1200 2480 0 0 {name=p63 lab=dpy3_n}
C {opin.sym} -1200 2520 0 0 {name=p64 lab=dny1_n}
C {opin.sym} -1200 2560 0 0 {name=p65 lab=dny2_n}
C {opin.sym} -1200 2600 0 0 {name=p66 lab=dny3_n}
C {opin.sym} -1200 2640 0 0 {name=p67 lab=dpy1_v}
C {opin.sym} -1200 2680 0 0 {name=p68 lab=dpy2_v}
C {opin.sym} -1200 2720 0 0 {name=p69 lab=dpy3_v}
C {opin.sym} -1200 2760 0 0 {name=p70 lab=dny1_v}
C {opin.sym} -1200 2800 0 0 {name=p71 lab=dny2_v}
C {opin.sym} -1200 2840 0 0 {name=p72 lab=dny3_v}
C {opin.sym} -1200 2880 0 0 {name=p73 lab=dzy1_b}
C {opin.sym} -1200 2920 0 0 {name=p74 lab=dzy2_b}
C {opin.sym} -1200 2960 0 0 {name=p75 lab=dzy3_b}
C {opin.sym} -1200 3000 0 0 {name=p76 lab=cm1_b}
C {opin.sym} -1200 3040 0 0 {name=p77 lab=cm2_b}
C {opin.sym} -1200 3080 0 0 {name=p78 lab=hcsx_b}
C {opin.sym} -1200 3120 0 0 {name=p79 lab=hcsy_b}
C {opin.sym} -1200 3160 0 0 {name=p80 lab=vbst}
C {iopin.sym} -1200 3200 0 0 {name=p81 lab=vdd}
C {iopin.sym} -1200 3240 0 0 {name=p82 lab=vss}
T {PHASE DRIVERS} -800 -300 0 0 0.4 0.4 {}
C {kb_boost_drv.sym} -800 -400 0 0 {name=xd_rstx wna=3u wnb=1.5u wpa=1.2u wpb=0.4u wpo=4u wno=5u ngo=1}
C {lab_pin.sym} -900 -430 0 0 {name=l1 lab=rstx}
C {lab_pin.sym} -700 -430 0 0 {name=l2 lab=rstx_b}
C {lab_pin.sym} -900 -410 0 0 {name=l3 lab=vbst}
C {lab_pin.sym} -900 -390 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -900 -370 0 0 {name=l5 lab=vss}
T {class S: up to 50 fF (smp, dz, cm)} -760 -470 0 0 0.2 0.2 {}
C {kb_boost_drv.sym} -500 -400 0 0 {name=xd_hldx wna=7.5u wnb=2u wpa=3u wpb=0.6u wpo=12u wno=12u ngo=3}
C {lab_pin.sym} -600 -430 0 0 {name=l6 lab=hldx}
C {lab_pin.sym} -400 -430 0 0 {name=l7 lab=hldx_b}
C {lab_pin.sym} -600 -410 0 0 {name=l8 lab=vbst}
C {lab_pin.sym} -600 -390 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -600 -370 0 0 {name=l10 lab=vss}
T {class L: 0.45 pF, the six CF2 to CF4 output switches of one bank} -460 -470 0 0 0.2 0.2 {}
C {kb_boost_drv.sym} -200 -400 0 0 {name=xd_prcx wna=3u wnb=1.5u wpa=1.2u wpb=0.4u wpo=4u wno=5u ngo=1}
C {lab_pin.sym} -300 -430 0 0 {name=l11 lab=prcx}
C {lab_pin.sym} -100 -430 0 0 {name=l12 lab=prcx_b}
C {lab_pin.sym} -300 -410 0 0 {name=l13 lab=vbst}
C {lab_pin.sym} -300 -390 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -300 -370 0 0 {name=l15 lab=vss}
T {class M: up to 150 fF (rst, prc, hcs)} -160 -470 0 0 0.2 0.2 {}
C {kb_boost_drv.sym} 100 -400 0 0 {name=xd_smpx wna=1.5u wnb=1.5u wpa=0.6u wpb=0.4u wpo=1.5u wno=2u ngo=1}
C {lab_pin.sym} 0 -430 0 0 {name=l16 lab=smpx}
C {lab_pin.sym} 200 -430 0 0 {name=l17 lab=smpx_b}
C {lab_pin.sym} 0 -410 0 0 {name=l18 lab=vbst}
C {lab_pin.sym} 0 -390 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 0 -370 0 0 {name=l20 lab=vss}
C {kb_boost_drv.sym} -200 -700 0 0 {name=xd_dzx1 wna=1.5u wnb=1.5u wpa=0.6u wpb=0.4u wpo=1.5u wno=2u ngo=1}
C {lab_pin.sym} -300 -730 0 0 {name=l51 lab=dzx1}
C {lab_pin.sym} -100 -730 0 0 {name=l52 lab=dzx1_b}
C {lab_pin.sym} -300 -710 0 0 {name=l53 lab=vbst}
C {lab_pin.sym} -300 -690 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} -300 -670 0 0 {name=l55 lab=vss}
C {kb_boost_drv.sym} 100 -700 0 0 {name=xd_dzx2 wna=1.5u wnb=1.5u wpa=0.6u wpb=0.4u wpo=1.5u wno=2u ngo=1}
C {lab_pin.sym} 0 -730 0 0 {name=l56 lab=dzx2}
C {lab_pin.sym} 200 -730 0 0 {name=l57 lab=dzx2_b}
C {lab_pin.sym} 0 -710 0 0 {name=l58 lab=vbst}
C {lab_pin.sym} 0 -690 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 0 -670 0 0 {name=l60 lab=vss}
C {kb_boost_drv.sym} -800 -850 0 0 {name=xd_dzx3 wna=1.5u wnb=1.5u wpa=0.6u wpb=0.4u wpo=1.5u wno=2u ngo=1}
C {lab_pin.sym} -900 -880 0 0 {name=l61 lab=dzx3}
C {lab_pin.sym} -700 -880 0 0 {name=l62 lab=dzx3_b}
C {lab_pin.sym} -900 -860 0 0 {name=l63 lab=vbst}
C {lab_pin.sym} -900 -840 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} -900 -820 0 0 {name=l65 lab=vss}
C {kb_boost_drv.sym} -500 -850 0 0 {name=xd_rsty wna=3u wnb=1.5u wpa=1.2u wpb=0.4u wpo=4u wno=5u ngo=1}
C {lab_pin.sym} -600 -880 0 0 {name=l66 lab=rsty}
C {lab_pin.sym} -400 -880 0 0 {name=l67 lab=rsty_b}
C {lab_pin.sym} -600 -860 0 0 {name=l68 lab=vbst}
C {lab_pin.sym} -600 -840 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -600 -820 0 0 {name=l70 lab=vss}
C {kb_boost_drv.sym} -200 -850 0 0 {name=xd_hldy wna=7.5u wnb=2u wpa=3u wpb=0.6u wpo=12u wno=12u ngo=3}
C {lab_pin.sym} -300 -880 0 0 {name=l71 lab=hldy}
C {lab_pin.sym} -100 -880 0 0 {name=l72 lab=hldy_b}
C {lab_pin.sym} -300 -860 0 0 {name=l73 lab=vbst}
C {lab_pin.sym} -300 -840 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} -300 -820 0 0 {name=l75 lab=vss}
C {kb_boost_drv.sym} 100 -850 0 0 {name=xd_prcy wna=3u wnb=1.5u wpa=1.2u wpb=0.4u wpo=4u wno=5u ngo=1}
C {lab_pin.sym} 0 -880 0 0 {name=l76 lab=prcy}
C {lab_pin.sym} 200 -880 0 0 {name=l77 lab=prcy_b}
C {lab_pin.sym} 0 -860 0 0 {name=l78 lab=vbst}
C {lab_pin.sym} 0 -840 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 0 -820 0 0 {name=l80 lab=vss}
C {kb_boost_drv.sym} -800 -1000 0 0 {name=xd_smpy wna=1.5u wnb=1.5u wpa=0.6u wpb=0.4u wpo=1.5u wno=2u ngo=1}
C {lab_pin.sym} -900 -1030 0 0 {name=l81 lab=smpy}
C {lab_pin.sym} -700 -1030 0 0 {name=l82 lab=smpy_b}
C {lab_pin.sym} -900 -1010 0 0 {name=l83 lab=vbst}
C {lab_pin.sym} -900 -990 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} -900 -970 0 0 {name=l85 lab=vss}
C {kb_boost_drv.sym} 100 -1150 0 0 {name=xd_dzy1 wna=1.5u wnb=1.5u wpa=0.6u wpb=0.4u wpo=1.5u wno=2u ngo=1}
C {lab_pin.sym} 0 -1180 0 0 {name=l116 lab=dzy1}
C {lab_pin.sym} 200 -1180 0 0 {name=l117 lab=dzy1_b}
C {lab_pin.sym} 0 -1160 0 0 {name=l118 lab=vbst}
C {lab_pin.sym} 0 -1140 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 0 -1120 0 0 {name=l120 lab=vss}
C {kb_boost_drv.sym} -800 -1300 0 0 {name=xd_dzy2 wna=1.5u wnb=1.5u wpa=0.6u wpb=0.4u wpo=1.5u wno=2u ngo=1}
C {lab_pin.sym} -900 -1330 0 0 {name=l121 lab=dzy2}
C {lab_pin.sym} -700 -1330 0 0 {name=l122 lab=dzy2_b}
C {lab_pin.sym} -900 -1310 0 0 {name=l123 lab=vbst}
C {lab_pin.sym} -900 -1290 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} -900 -1270 0 0 {name=l125 lab=vss}
C {kb_boost_drv.sym} -500 -1300 0 0 {name=xd_dzy3 wna=1.5u wnb=1.5u wpa=0.6u wpb=0.4u wpo=1.5u wno=2u ngo=1}
C {lab_pin.sym} -600 -1330 0 0 {name=l126 lab=dzy3}
C {lab_pin.sym} -400 -1330 0 0 {name=l127 lab=dzy3_b}
C {lab_pin.sym} -600 -1310 0 0 {name=l128 lab=vbst}
C {lab_pin.sym} -600 -1290 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} -600 -1270 0 0 {name=l130 lab=vss}
C {kb_boost_drv.sym} -200 -1300 0 0 {name=xd_cm1 wna=1.5u wnb=1.5u wpa=0.6u wpb=0.4u wpo=1.5u wno=2u ngo=1}
C {lab_pin.sym} -300 -1330 0 0 {name=l131 lab=cm1}
C {lab_pin.sym} -100 -1330 0 0 {name=l132 lab=cm1_b}
C {lab_pin.sym} -300 -1310 0 0 {name=l133 lab=vbst}
C {lab_pin.sym} -300 -1290 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} -300 -1270 0 0 {name=l135 lab=vss}
C {kb_boost_drv.sym} 100 -1300 0 0 {name=xd_cm2 wna=1.5u wnb=1.5u wpa=0.6u wpb=0.4u wpo=1.5u wno=2u ngo=1}
C {lab_pin.sym} 0 -1330 0 0 {name=l136 lab=cm2}
C {lab_pin.sym} 200 -1330 0 0 {name=l137 lab=cm2_b}
C {lab_pin.sym} 0 -1310 0 0 {name=l138 lab=vbst}
C {lab_pin.sym} 0 -1290 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 0 -1270 0 0 {name=l140 lab=vss}
C {kb_boost_drv.sym} -800 -1450 0 0 {name=xd_hcsx wna=3u wnb=1.5u wpa=1.2u wpb=0.4u wpo=4u wno=5u ngo=1}
C {lab_pin.sym} -900 -1480 0 0 {name=l141 lab=hcsx}
C {lab_pin.sym} -700 -1480 0 0 {name=l142 lab=hcsx_b}
C {lab_pin.sym} -900 -1460 0 0 {name=l143 lab=vbst}
C {lab_pin.sym} -900 -1440 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} -900 -1420 0 0 {name=l145 lab=vss}
C {kb_boost_drv.sym} -500 -1450 0 0 {name=xd_hcsy wna=3u wnb=1.5u wpa=1.2u wpb=0.4u wpo=4u wno=5u ngo=1}
C {lab_pin.sym} -600 -1480 0 0 {name=l146 lab=hcsy}
C {lab_pin.sym} -400 -1480 0 0 {name=l147 lab=hcsy_b}
C {lab_pin.sym} -600 -1460 0 0 {name=l148 lab=vbst}
C {lab_pin.sym} -600 -1440 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} -600 -1420 0 0 {name=l150 lab=vss}
T {REGULATION TAPS} 600 -190 0 0 0.4 0.4 {}
T {VBST is held at 1.55 V: 0.548 VBST is compared with VRLP (vref). The divider is switched at} 600 -150 0 0 0.4 0.4 {}
T {the top and carries matched capacitors, so the tap is right from the first cycle after run rises.} 600 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -30 0 0 {name=Mdivb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l151 lab=btop}
C {lab_pin.sym} 560 -30 0 0 {name=l152 lab=runn_b}
C {lab_pin.sym} 600 -60 0 0 {name=l153 lab=vbst}
C {lab_pin.sym} 600 -30 0 0 {name=l154 lab=vbst}
T {opens the dividers in power-down} 620 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 150 0 0 {name=Rb1 w=0.5e-6 l=247e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 120 0 0 {name=l155 lab=btop}
C {lab_pin.sym} 600 180 0 0 {name=l156 lab=tapb}
T {247 and 300 um of rhigh: tap at 0.548 VBST} 630 105 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 300 0 0 {name=Rb2 w=0.5e-6 l=300e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l157 lab=tapb}
C {lab_pin.sym} 600 330 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 150 0 0 {name=Cb1 model=cap_cmim w=28.65e-6 l=28.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 120 0 0 {name=l167 lab=btop}
C {lab_pin.sym} 1200 180 0 0 {name=l168 lab=tapb}
T {about 1 pF each, in the divider ratio: kickback under 5 mV} 1230 105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=Cb2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l169 lab=tapb}
C {lab_pin.sym} 1200 330 0 0 {name=l170 lab=vss}
T {CLOCKED COMPARATOR} 600 450 0 0 0.4 0.4 {}
T {Evaluates while clkc is high. outn falls when VBST is below its target.} 600 490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1050 0 0 {name=Mtail l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1020 0 0 {name=l175 lab=tail}
C {lab_pin.sym} 580 1050 0 0 {name=l176 lab=clkc}
C {lab_pin.sym} 620 1080 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 620 1050 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=Min1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l179 lab=x1}
C {lab_pin.sym} 580 900 0 0 {name=l180 lab=vref}
C {lab_pin.sym} 620 930 0 0 {name=l181 lab=tail}
C {lab_pin.sym} 620 900 0 0 {name=l182 lab=vss}
T {WL 4 um2: 2.8 mV sigma for the pair, 5 mV at VBST} 640 855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=Min2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l183 lab=x2}
C {lab_pin.sym} 880 900 0 0 {name=l184 lab=tapb}
C {lab_pin.sym} 920 930 0 0 {name=l185 lab=tail}
C {lab_pin.sym} 920 900 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=Mlat1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l187 lab=outn}
C {lab_pin.sym} 580 750 0 0 {name=l188 lab=outp}
C {lab_pin.sym} 620 780 0 0 {name=l189 lab=x1}
C {lab_pin.sym} 620 750 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=Mlat2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l191 lab=outp}
C {lab_pin.sym} 880 750 0 0 {name=l192 lab=outn}
C {lab_pin.sym} 920 780 0 0 {name=l193 lab=x2}
C {lab_pin.sym} 920 750 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mlat3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l195 lab=outn}
C {lab_pin.sym} 580 600 0 0 {name=l196 lab=outp}
C {lab_pin.sym} 620 570 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=Mlat4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l199 lab=outp}
C {lab_pin.sym} 880 600 0 0 {name=l200 lab=outn}
C {lab_pin.sym} 920 570 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=Mrs1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l203 lab=outn}
C {lab_pin.sym} 1180 600 0 0 {name=l204 lab=clkc}
C {lab_pin.sym} 1220 570 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=Mrs2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l207 lab=outp}
C {lab_pin.sym} 1480 600 0 0 {name=l208 lab=clkc}
C {lab_pin.sym} 1520 570 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1520 600 0 0 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=Mrs3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 780 0 0 {name=l211 lab=x1}
C {lab_pin.sym} 1180 750 0 0 {name=l212 lab=clkc}
C {lab_pin.sym} 1220 720 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1220 750 0 0 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=Mrs4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 780 0 0 {name=l215 lab=x2}
C {lab_pin.sym} 1480 750 0 0 {name=l216 lab=clkc}
C {lab_pin.sym} 1520 720 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1520 750 0 0 {name=l218 lab=vdd}
T {PUMP ENABLE} 600 1210 0 0 0.4 0.4 {}
T {strobe comes from the guard chain of kb_phases and falls before ckp moves at the same CLK edge, so the comparator} 600 1250 0 0 0.4 0.4 {}
T {sees VBST about 20 ns after the last delivery and switch edge. Each decision sets whether that edge delivers.} 600 1290 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1800 1400 0 0 {name=xi_clkc VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1740 1380 0 0 {name=l9510 lab=strobe}
C {lab_pin.sym} 1740 1420 0 0 {name=l9511 lab=run}
C {lab_pin.sym} 1860 1400 0 1 {name=l9512 lab=clkc}
T {strobe pulses once more at the first CLK fall after run falls, which the clock gate still passes, so run holds the comparator off} 1450 1460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 850 1400 0 0 {name=xi_run VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 810 1400 0 0 {name=l225 lab=run}
C {lab_pin.sym} 890 1400 0 0 {name=l226 lab=runn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1600 0 0 {name=xi_en VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 1580 0 0 {name=l230 lab=outn}
C {lab_pin.sym} 540 1620 0 0 {name=l231 lab=enb}
C {lab_pin.sym} 660 1600 0 0 {name=l232 lab=en}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 850 1600 0 0 {name=xi_enb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 790 1560 0 0 {name=l233 lab=outp}
C {lab_pin.sym} 790 1600 0 0 {name=l234 lab=en}
C {lab_pin.sym} 790 1640 0 0 {name=l235 lab=run}
C {lab_pin.sym} 910 1600 0 0 {name=l236 lab=enb}
T {run low clears en} 890 1530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 850 1800 0 0 {name=xi_d1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 810 1800 0 0 {name=l240 lab=d1x}
C {lab_pin.sym} 890 1800 0 0 {name=l241 lab=d1}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1100 1800 0 0 {name=xi_d2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 1800 0 0 {name=l242 lab=d1x}
C {lab_pin.sym} 1140 1800 0 0 {name=l243 lab=d2}
T {d2 rests high while the pump skips} 1140 1730 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 1700 0 0 {name=xi_ckpn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1460 1700 0 0 {name=l9513 lab=ckp}
C {lab_pin.sym} 1540 1700 0 1 {name=l9514 lab=ckpn}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1500 1850 0 0 {name=xm_r VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1460 1830 0 0 {name=l9515 lab=qr}
C {lab_pin.sym} 1460 1870 0 0 {name=l9516 lab=qrn}
C {lab_pin.sym} 1460 1910 0 0 {name=l9517 lab=en}
C {lab_pin.sym} 1540 1850 0 1 {name=l9518 lab=tr}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 1850 0 0 {name=xq_r VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1710 1830 0 0 {name=l9519 lab=ckp}
C {lab_pin.sym} 1710 1850 0 0 {name=l9520 lab=tr}
C {lab_pin.sym} 1710 1870 0 0 {name=l9521 lab=run}
C {lab_pin.sym} 1890 1830 0 1 {name=l9522 lab=qr}
C {lab_pin.sym} 1890 1850 0 1 {name=l9523 lab=qrn}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1500 2050 0 0 {name=xm_f VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1460 2030 0 0 {name=l9524 lab=qf}
C {lab_pin.sym} 1460 2070 0 0 {name=l9525 lab=qfn}
C {lab_pin.sym} 1460 2110 0 0 {name=l9526 lab=en}
C {lab_pin.sym} 1540 2050 0 1 {name=l9527 lab=tf}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 2050 0 0 {name=xq_f VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1710 2030 0 0 {name=l9528 lab=ckpn}
C {lab_pin.sym} 1710 2050 0 0 {name=l9529 lab=tf}
C {lab_pin.sym} 1710 2070 0 0 {name=l9530 lab=run}
C {lab_pin.sym} 1890 2030 0 1 {name=l9531 lab=qf}
C {lab_pin.sym} 1890 2050 0 1 {name=l9532 lab=qfn}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 2100 1950 0 0 {name=xi_d1x VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2040 1930 0 0 {name=l9533 lab=qr}
C {lab_pin.sym} 2040 1970 0 0 {name=l9534 lab=qf}
C {lab_pin.sym} 2160 1950 0 1 {name=l9535 lab=d1x}
T {toggles at a rise (xq_r) or a fall (xq_f) of ckp when en} 1450 2150 0 0 0.2 0.2 {}
T {CHARGE PUMP} 1800 -150 0 0 0.4 0.4 {}
T {Cross-coupled doubler. The n-wells of Mp1 and Mp2 sit on VBST.} 1800 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Cf1 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l244 lab=n1}
C {lab_pin.sym} 1800 30 0 0 {name=l245 lab=d1}
T {4.5 pF: about 100 uA at ss_cold against 60 to 80 uA of load} 1830 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2050 0 0 0 {name=Cf2 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2050 -30 0 0 {name=l246 lab=n2}
C {lab_pin.sym} 2050 30 0 0 {name=l247 lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=Mn1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l248 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l249 lab=n2}
C {lab_pin.sym} 1820 230 0 0 {name=l250 lab=n1}
C {lab_pin.sym} 1820 200 0 0 {name=l251 lab=vss}
T {W 4u: refills Cf in 5 ns, gate only VBST - VDD above VDD at the end} 1840 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 200 0 0 {name=Mn2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 170 0 0 {name=l252 lab=vdd}
C {lab_pin.sym} 2030 200 0 0 {name=l253 lab=n1}
C {lab_pin.sym} 2070 230 0 0 {name=l254 lab=n2}
C {lab_pin.sym} 2070 200 0 0 {name=l255 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=Mp1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l256 lab=n1}
C {lab_pin.sym} 1780 400 0 0 {name=l257 lab=n2}
C {lab_pin.sym} 1820 370 0 0 {name=l258 lab=vbst}
C {lab_pin.sym} 1820 400 0 0 {name=l259 lab=vbst}
T {W 6u: delivers in about 1.5 ns} 1840 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 400 0 0 {name=Mp2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 430 0 0 {name=l260 lab=n2}
C {lab_pin.sym} 2030 400 0 0 {name=l261 lab=n1}
C {lab_pin.sym} 2070 370 0 0 {name=l262 lab=vbst}
C {lab_pin.sym} 2070 400 0 0 {name=l263 lab=vbst}
C {sg13g2_pr/cap_cmim.sym} 2300 200 0 0 {name=Ct model=cap_cmim w=70e-6 l=70e-6 m=14 spiceprefix=X}
C {lab_pin.sym} 2300 170 0 0 {name=l264 lab=vbst}
C {lab_pin.sym} 2300 230 0 0 {name=l265 lab=vss}
T {103 pF tank: a delivery adds 30 mV and the hld step of 1.4 pC takes 14 mV} 2330 155 0 0 0.2 0.2 {}
T {PARK AT VDD IN POWER-DOWN} 1800 650 0 0 0.4 0.4 {}
C {kb_boost_drv.sym} 1800 800 0 0 {name=xd_run wna=1.5u wnb=1.5u wpa=0.6u wpb=0.4u wpo=1.5u wno=2u ngo=1}
C {lab_pin.sym} 1700 770 0 0 {name=l266 lab=run}
C {lab_pin.sym} 1900 770 0 0 {name=l267 lab=run_b}
C {lab_pin.sym} 1700 790 0 0 {name=l268 lab=vbst}
C {lab_pin.sym} 1700 810 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 1700 830 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=Mpark l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l271 lab=vbst}
C {lab_pin.sym} 2080 800 0 0 {name=l272 lab=run_b}
C {lab_pin.sym} 2120 770 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 2120 800 0 0 {name=l274 lab=vbst}
T {W 8u: VBST down to VDD in about 50 ns} 2140 755 0 0 0.2 0.2 {}
C {kb_boost_drv.sym} 1800 1050 0 0 {name=xd_runn wna=1.5u wnb=1.5u wpa=0.6u wpb=0.4u wpo=1.5u wno=2u ngo=1}
C {lab_pin.sym} 1700 1020 0 0 {name=l275 lab=runn}
C {lab_pin.sym} 1900 1020 0 0 {name=l276 lab=runn_b}
C {lab_pin.sym} 1700 1040 0 0 {name=l277 lab=vbst}
C {lab_pin.sym} 1700 1060 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 1700 1080 0 0 {name=l279 lab=vss}
C {capa.sym} 2400 800 0 0 {name=Cwv m=1 value=200f}
C {lab_pin.sym} 2400 770 0 0 {name=l280 lab=vbst}
C {lab_pin.sym} 2400 830 0 0 {name=l281 lab=vss}
T {wire load estimate, VBST route to 32 drivers} 2430 755 0 0 0.2 0.2 {}
T {VDD-LEVEL DRIVES} 3000 -1500 0 0 0.4 0.4 {}
T {The DAC units to VREFP are PMOS and those to VREFN plain NMOS, both driven at VDD level,} 3000 -1460 0 0 0.4 0.4 {}
T {which keeps their gate charge off the pump. The PMOS beside each output switch gets its own phase.} 3000 -1420 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 -1300 0 0 {name=xv_prcx VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 -1300 0 0 {name=l9001 lab=prcx}
C {lab_pin.sym} 3040 -1300 0 1 {name=l9002 lab=prcx_n}
T {inv_4: two 32u PMOS} 3100 -1310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 3400 -1300 0 0 {name=xv_hldx VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3360 -1300 0 0 {name=l9003 lab=hldx}
C {lab_pin.sym} 3440 -1300 0 1 {name=l9004 lab=hldx_n}
T {inv_8: six 32u PMOS} 3500 -1310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 -1200 0 0 {name=xv_dpx1n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 -1200 0 0 {name=l9005 lab=dpx1}
C {lab_pin.sym} 3040 -1200 0 1 {name=l9006 lab=dpx1_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3400 -1200 0 0 {name=xv_dpx1v VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3360 -1200 0 0 {name=l9007 lab=dpx1}
C {lab_pin.sym} 3440 -1200 0 1 {name=l9008 lab=dpx1_v}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 -1100 0 0 {name=xv_dpx2n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 -1100 0 0 {name=l9009 lab=dpx2}
C {lab_pin.sym} 3040 -1100 0 1 {name=l9010 lab=dpx2_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3400 -1100 0 0 {name=xv_dpx2v VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3360 -1100 0 0 {name=l9011 lab=dpx2}
C {lab_pin.sym} 3440 -1100 0 1 {name=l9012 lab=dpx2_v}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 -1000 0 0 {name=xv_dpx3n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 -1000 0 0 {name=l9013 lab=dpx3}
C {lab_pin.sym} 3040 -1000 0 1 {name=l9014 lab=dpx3_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3400 -1000 0 0 {name=xv_dpx3v VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3360 -1000 0 0 {name=l9015 lab=dpx3}
C {lab_pin.sym} 3440 -1000 0 1 {name=l9016 lab=dpx3_v}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 -900 0 0 {name=xv_dnx1n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 -900 0 0 {name=l9017 lab=dnx1}
C {lab_pin.sym} 3040 -900 0 1 {name=l9018 lab=dnx1_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3400 -900 0 0 {name=xv_dnx1v VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3360 -900 0 0 {name=l9019 lab=dnx1}
C {lab_pin.sym} 3440 -900 0 1 {name=l9020 lab=dnx1_v}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 -800 0 0 {name=xv_dnx2n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 -800 0 0 {name=l9021 lab=dnx2}
C {lab_pin.sym} 3040 -800 0 1 {name=l9022 lab=dnx2_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3400 -800 0 0 {name=xv_dnx2v VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3360 -800 0 0 {name=l9023 lab=dnx2}
C {lab_pin.sym} 3440 -800 0 1 {name=l9024 lab=dnx2_v}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 -700 0 0 {name=xv_dnx3n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 -700 0 0 {name=l9025 lab=dnx3}
C {lab_pin.sym} 3040 -700 0 1 {name=l9026 lab=dnx3_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3400 -700 0 0 {name=xv_dnx3v VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3360 -700 0 0 {name=l9027 lab=dnx3}
C {lab_pin.sym} 3440 -700 0 1 {name=l9028 lab=dnx3_v}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 -600 0 0 {name=xv_prcy VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 -600 0 0 {name=l9029 lab=prcy}
C {lab_pin.sym} 3040 -600 0 1 {name=l9030 lab=prcy_n}
T {inv_4: two 32u PMOS} 3100 -610 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 3400 -600 0 0 {name=xv_hldy VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3360 -600 0 0 {name=l9031 lab=hldy}
C {lab_pin.sym} 3440 -600 0 1 {name=l9032 lab=hldy_n}
T {inv_8: six 32u PMOS} 3500 -610 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 -500 0 0 {name=xv_dpy1n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 -500 0 0 {name=l9033 lab=dpy1}
C {lab_pin.sym} 3040 -500 0 1 {name=l9034 lab=dpy1_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3400 -500 0 0 {name=xv_dpy1v VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3360 -500 0 0 {name=l9035 lab=dpy1}
C {lab_pin.sym} 3440 -500 0 1 {name=l9036 lab=dpy1_v}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 -400 0 0 {name=xv_dpy2n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 -400 0 0 {name=l9037 lab=dpy2}
C {lab_pin.sym} 3040 -400 0 1 {name=l9038 lab=dpy2_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3400 -400 0 0 {name=xv_dpy2v VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3360 -400 0 0 {name=l9039 lab=dpy2}
C {lab_pin.sym} 3440 -400 0 1 {name=l9040 lab=dpy2_v}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 -300 0 0 {name=xv_dpy3n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 -300 0 0 {name=l9041 lab=dpy3}
C {lab_pin.sym} 3040 -300 0 1 {name=l9042 lab=dpy3_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3400 -300 0 0 {name=xv_dpy3v VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3360 -300 0 0 {name=l9043 lab=dpy3}
C {lab_pin.sym} 3440 -300 0 1 {name=l9044 lab=dpy3_v}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 -200 0 0 {name=xv_dny1n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 -200 0 0 {name=l9045 lab=dny1}
C {lab_pin.sym} 3040 -200 0 1 {name=l9046 lab=dny1_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3400 -200 0 0 {name=xv_dny1v VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3360 -200 0 0 {name=l9047 lab=dny1}
C {lab_pin.sym} 3440 -200 0 1 {name=l9048 lab=dny1_v}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 -100 0 0 {name=xv_dny2n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 -100 0 0 {name=l9049 lab=dny2}
C {lab_pin.sym} 3040 -100 0 1 {name=l9050 lab=dny2_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3400 -100 0 0 {name=xv_dny2v VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3360 -100 0 0 {name=l9051 lab=dny2}
C {lab_pin.sym} 3440 -100 0 1 {name=l9052 lab=dny2_v}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 0 0 0 {name=xv_dny3n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2960 0 0 0 {name=l9053 lab=dny3}
C {lab_pin.sym} 3040 0 0 1 {name=l9054 lab=dny3_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3400 0 0 0 {name=xv_dny3v VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3360 0 0 0 {name=l9055 lab=dny3}
C {lab_pin.sym} 3440 0 0 1 {name=l9056 lab=dny3_v}
T {inv_4: one 48u PMOS to VREFP, buf_2: one 18u NMOS to VREFN} 3000 100 0 0 0.2 0.2 {}
