v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=vin}
C {opin.sym} -600 40 0 0 {name=p2 lab=vout}
C {ipin.sym} -600 80 0 0 {name=p3 lab=smp}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vss}
T {SWITCH AND BOOST CAPACITOR} -400 -250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Msw l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vout}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W 40u: 26 ohm at 0.85 V, ss_cold; gate to bulk reaches vin + VDD while on} 40 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cb model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=ctop}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=cbot}
T {1.54 pF: 15x the switch gate, keeps Vgs near 0.93 VDD} 330 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mni l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=vin}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=gate}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=cbot}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vss}
T {W 4u: ties cbot to vin within 1 ns} 640 -45 0 0 0.2 0.2 {}
T {RECHARGE WHILE OPEN} -400 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mct l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=gate}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=ctop}
C {lab_pin.sym} 20 300 0 0 {name=l14 lab=ctop}
T {n-well on ctop, it rises above VDD} 40 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=Mcb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l15 lab=cbot}
C {lab_pin.sym} 280 300 0 0 {name=l16 lab=smpb}
C {lab_pin.sym} 320 330 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l18 lab=vss}
T {GATE DRIVE} -400 450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=Mpt l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 580 0 0 {name=l19 lab=gate}
C {lab_pin.sym} -20 550 0 0 {name=l20 lab=ngate}
C {lab_pin.sym} 20 520 0 0 {name=l21 lab=ctop}
C {lab_pin.sym} 20 550 0 0 {name=l22 lab=ctop}
T {W 6u: gate up in 0.3 ns} 40 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 550 0 0 {name=Mpn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 580 0 0 {name=l23 lab=ngate}
C {lab_pin.sym} 280 550 0 0 {name=l24 lab=smp}
C {lab_pin.sym} 320 520 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 320 550 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=Mn8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 0 {name=l27 lab=ngate}
C {lab_pin.sym} 580 550 0 0 {name=l28 lab=gate}
C {lab_pin.sym} 620 580 0 0 {name=l29 lab=cbot}
C {lab_pin.sym} 620 550 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 550 0 0 {name=Mnst l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 520 0 0 {name=l31 lab=ngate}
C {lab_pin.sym} 880 550 0 0 {name=l32 lab=smp}
C {lab_pin.sym} 920 580 0 0 {name=l33 lab=cbot}
C {lab_pin.sym} 920 550 0 0 {name=l34 lab=vss}
T {starts the turn-on through cbot, so ngate never drops below vin} 940 505 0 0 0.2 0.2 {}
T {TURN-OFF} -400 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mgd1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l35 lab=gate}
C {lab_pin.sym} -20 800 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l37 lab=gmid}
C {lab_pin.sym} 20 800 0 0 {name=l38 lab=vss}
T {gate held at VDD keeps Vds under VDD + vin - Vt} 40 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=Mgd2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l39 lab=gmid}
C {lab_pin.sym} 280 800 0 0 {name=l40 lab=smpb}
C {lab_pin.sym} 320 830 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l42 lab=vss}
T {W 8u: gate down in 0.2 ns} 340 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=Minvp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l43 lab=smpb}
C {lab_pin.sym} 580 800 0 0 {name=l44 lab=smp}
C {lab_pin.sym} 620 770 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=Minvn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l47 lab=smpb}
C {lab_pin.sym} 880 800 0 0 {name=l48 lab=smp}
C {lab_pin.sym} 920 830 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l50 lab=vss}
C {capa.sym} 1200 0 0 0 {name=Cwg m=1 value=10f}
C {lab_pin.sym} 1200 -30 0 0 {name=l51 lab=gate}
C {lab_pin.sym} 1200 30 0 0 {name=l52 lab=vss}
T {wire load estimate} 1230 -45 0 0 0.2 0.2 {}
C {capa.sym} 1400 0 0 0 {name=Cwt m=1 value=10f}
C {lab_pin.sym} 1400 -30 0 0 {name=l53 lab=ctop}
C {lab_pin.sym} 1400 30 0 0 {name=l54 lab=vss}
T {wire load estimate} 1430 -45 0 0 0.2 0.2 {}
