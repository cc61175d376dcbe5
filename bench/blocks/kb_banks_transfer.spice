kb_banks charge transfer with an ideal amplifier
* The amplifier here is a bench stand-in for kb_opamp while the banks are
* checked alone. It never goes into a cell.
.param vbst_level=1.58
.option method=gear reltol=1e-4

* REFERENCES
Vrefp vrefp 0 0.85
Vrefn vrefn 0 0.35
Vcm vcm 0 0.6
Vcmi vcmi 0 0.5
Vbst vbst 0 {vbst_level}
Vddh vddh 0 {vdd}

* INPUT THROUGH 50 OHM AND A BENCH SWITCH
Vind vind 0 PWL(0 -0.325 80n -0.325 81n -0.2 180n -0.2 181n -0.075 280n -0.075 281n 0.05 380n 0.05 381n 0.175 480n 0.175 481n 0.3 580n 0.3 581n 0.425)
Bvinp vinp 0 V=0.6+V(vind)/2
Bvinn vinn 0 V=0.6-V(vind)/2
Rsp vinp vsp 50
Rsn vinn vsn 50
Sinp vsp bcsxp cin 0 sin
Sinn vsn bcsxn cin 0 sin
.model sin sw vt=0.5 vh=0.1 ron=50 roff=1e9
Vcin cin 0 PULSE(0 1 0.5n 0.1n 0.1n 49.8n 100n)
Rbyp bcsyp vcm 1meg
Rbyn bcsyn vcm 1meg

* IDEAL AMPLIFIER ON BANK X, ONE POLE, CLAMPED
Gap ap 0 sxp vcmi 10m
Rap ap 0 1e7
Cap ap 0 1.6p
Gan an 0 sxn vcmi 10m
Ran an 0 1e7
Can an 0 1.6p
Vlim1 lim1 0 1
Vlim2 lim2 0 -1
Dap1 ap lim1 dlim
Dap2 lim2 ap dlim
Dan1 an lim1 dlim
Dan2 lim2 an dlim
.model dlim d is=1e-12 n=0.5
Bop voutp 0 V=0.6+0.6*tanh(V(ap)/0.6)
Bon voutn 0 V=0.6+0.6*tanh(V(an)/0.6)

* PHASES OF BANK X
.subckt gate g c vbst
B1 g 0 V=V(vbst)*V(c)
.ends
.subckt gate_v g c
B1 g 0 V={vdd}*V(c)
.ends
.subckt gate_n g c
B1 g 0 V={vdd}*(1-V(c))
.ends
Vrst crst 0 PULSE(0 1 0.5n 0.1n 0.1n 49.4n 100n)
Vsmp csmp 0 PULSE(0 1 0.5n 0.1n 0.1n 49.7n 100n)
Vhld chld 0 PULSE(0 1 50.8n 0.1n 0.1n 24.1n 100n)
* CS to VCM opens 0.3 ns before CF2 to CF4 leave the output
Vhcs chcs 0 PULSE(0 1 50.8n 0.1n 0.1n 23.8n 100n)
Vprc cprc 0 PULSE(0 1 50.8n 0.1n 0.1n 48.8n 100n)
Vdz1 cdz1 0 PWL(0n 0 0.5n 0 0.6n 1 50.3n 1 50.4n 0 100.5n 0 100.6n 1 150.3n 1 150.4n 0 200.5n 0 200.6n 1 250.3n 1 250.4n 0 300.5n 0 300.6n 1 350.3n 1 350.4n 0 375.5n 0 375.6n 1 399.7n 1 399.8n 0 400.5n 0 400.6n 1 450.3n 1 450.4n 0 500.5n 0 500.6n 1 550.3n 1 550.4n 0 600.5n 0 600.6n 1 650.3n 1 650.4n 0)
Vdp1 cdp1 0 PWL(0n 0 475.5n 0 475.6n 1 499.7n 1 499.8n 0 575.5n 0 575.6n 1 599.7n 1 599.8n 0 675.5n 0 675.6n 1 699.7n 1 699.8n 0)
Vdn1 cdn1 0 PWL(0n 0 75.5n 0 75.6n 1 99.7n 1 99.8n 0 175.5n 0 175.6n 1 199.7n 1 199.8n 0 275.5n 0 275.6n 1 299.7n 1 299.8n 0)
Vdz2 cdz2 0 PWL(0n 0 0.5n 0 0.6n 1 50.3n 1 50.4n 0 100.5n 0 100.6n 1 150.3n 1 150.4n 0 200.5n 0 200.6n 1 250.3n 1 250.4n 0 275.5n 0 275.6n 1 299.7n 1 299.8n 0 300.5n 0 300.6n 1 350.3n 1 350.4n 0 375.5n 0 375.6n 1 399.7n 1 399.8n 0 400.5n 0 400.6n 1 450.3n 1 450.4n 0 475.5n 0 475.6n 1 499.7n 1 499.8n 0 500.5n 0 500.6n 1 550.3n 1 550.4n 0 600.5n 0 600.6n 1 650.3n 1 650.4n 0)
Vdp2 cdp2 0 PWL(0n 0 575.5n 0 575.6n 1 599.7n 1 599.8n 0 675.5n 0 675.6n 1 699.7n 1 699.8n 0)
Vdn2 cdn2 0 PWL(0n 0 75.5n 0 75.6n 1 99.7n 1 99.8n 0 175.5n 0 175.6n 1 199.7n 1 199.8n 0)
Vdz3 cdz3 0 PWL(0n 0 0.5n 0 0.6n 1 50.3n 1 50.4n 0 100.5n 0 100.6n 1 150.3n 1 150.4n 0 175.5n 0 175.6n 1 199.7n 1 199.8n 0 200.5n 0 200.6n 1 250.3n 1 250.4n 0 275.5n 0 275.6n 1 299.7n 1 299.8n 0 300.5n 0 300.6n 1 350.3n 1 350.4n 0 375.5n 0 375.6n 1 399.7n 1 399.8n 0 400.5n 0 400.6n 1 450.3n 1 450.4n 0 475.5n 0 475.6n 1 499.7n 1 499.8n 0 500.5n 0 500.6n 1 550.3n 1 550.4n 0 575.5n 0 575.6n 1 599.7n 1 599.8n 0 600.5n 0 600.6n 1 650.3n 1 650.4n 0)
Vdp3 cdp3 0 PWL(0n 0 675.5n 0 675.6n 1 699.7n 1 699.8n 0)
Vdn3 cdn3 0 PWL(0n 0 75.5n 0 75.6n 1 99.7n 1 99.8n 0)
Xg1 rstx_b crst vbst gate
Xg2 hldx_b chld vbst gate
Xg3 prcx_b cprc vbst gate
Xg4 smpx_b csmp vbst gate
Xgp1n dpx1_n cdp1 gate_n
Xgp1v dpx1_v cdp1 gate_v
Xgp2n dpx2_n cdp2 gate_n
Xgp2v dpx2_v cdp2 gate_v
Xgp3n dpx3_n cdp3 gate_n
Xgp3v dpx3_v cdp3 gate_v
Xgn1n dnx1_n cdn1 gate_n
Xgn1v dnx1_v cdn1 gate_v
Xgn2n dnx2_n cdn2 gate_n
Xgn2v dnx2_v cdn2 gate_v
Xgn3n dnx3_n cdn3 gate_n
Xgn3v dnx3_v cdn3 gate_v
Xghn hldx_n chld gate_n
Xgpn prcx_n cprc gate_n
Xg11 dzx1_b cdz1 vbst gate
Xg12 dzx2_b cdz2 vbst gate
Xg13 dzx3_b cdz3 vbst gate
Xg14 hcsx_b chcs vbst gate
Vlow low 0 0

Xbanks bcsxp bcsxn bcsyp bcsyn sxp sxn syp syn voutp voutn vrefp vrefn vcm vcmi
+ rstx_b hldx_b prcx_b smpx_b hldx_n prcx_n dpx1_n dpx2_n dpx3_n dnx1_n dnx2_n dnx3_n
+ dpx1_v dpx2_v dpx3_v dnx1_v dnx2_v dnx3_v dzx1_b dzx2_b dzx3_b
+ vbst low low low vddh vddh vddh vddh vddh vddh vddh vddh low low low low low low low low low
+ hcsx_b low vddh 0 kb_banks

.control
save v(voutp) v(voutn) v(vind) v(sxp) v(sxn) v(bcsxp)
tran 20p 700n
let vd = v(voutp) - v(voutn)
let n = 0
foreach code -3 -2 -1 0 1 2 3
  let th = n*100e-9 + 74.5e-9
  let ta = n*100e-9 + 99.6e-9
  meas tran vh find vd at=$&th
  meas tran va find vd at=$&ta
  meas tran vi find v(vind) at=$&th
  let gh = vh/vi
  let ga = (va + 0.5*$code)/vh
  let err = 1000*(va - (4*vi - 0.5*$code))
  echo "gain_hold_d$code = $&gh"
  echo "gain_amp_d$code = $&ga"
  echo "residue_err_mv_d$code = $&err"
  let n = n + 1
end
.endc
.end
