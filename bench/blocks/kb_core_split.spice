kb_opamp and kb_banks as drawn: both banks convert one level with one code
* The switched op-amp deck with both banks at -0.33 V and code -3, so that a difference between
* the banks' residues is a bank offset. The phases are bench sources at the edges that kb_edges
* gives at tt. The first four periods are not judged.
.param vcmi=0.50 vbst=1.55 tr=0.15n
.param vin=-0.33

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vbst vbst 0 {vbst}
Vrefp vrefp_s 0 0.85
Vrefn vrefn_s 0 0.35
Vcm vcm_s 0 0.6
Vcmi vcmi_s 0 {vcmi}
Rrefp vrefp_s vrefp 10
Rrefn vrefn_s vrefn 10
Rcm vcm_s vcm 10
Rcmi vcmi_s vcmi 10
Bibias 0 ibias I = {20u/300.15}*(temper+273.15)*max(0, tanh((1.0 - v(ibias))/0.05))

* LINE
Vline vd 0 {vin}
Bvinp vinp_s 0 V = 0.6 + v(vd)/2
Bvinn vinn_s 0 V = 0.6 - v(vd)/2
Rinp vinp_s vinp 50
Rinn vinn_s vinn 50

* PHASES
* Edges at half swing; boosted gates swing to VBST, the others to VDD.
.subckt phase out ref level=1 t1=0 t2=1n period=100n
V1 out ref pulse(0 {level} {t1-tr/2} {tr} {tr} {t2-t1-tr} {period})
.ends
.subckt phasebar out ref level=1 t1=0 t2=1n period=100n
V1 out ref pulse({level} 0 {t1-tr/2} {tr} {tr} {t2-t1-tr} {period})
.ends
Xrstx rstx_b 0 phase level={vbst} t1=3.26n t2=52.04n period=100n
Xsmpx smpx_b 0 phase level={vbst} t1=3.55n t2=52.23n period=100n
Xsmpxv smpx 0 phase level={vdd} t1=3.55n t2=52.23n period=100n
Xdzx dzx_b 0 phase level={vbst} t1=3.69n t2=52.37n period=100n
Xhcsx hcsx_b 0 phase level={vbst} t1=53.18n t2=76.97n period=100n
Xhldx hldx_b 0 phase level={vbst} t1=53.27n t2=77.35n period=100n
Xhldxn hldx_n 0 phasebar level={vdd} t1=53.27n t2=77.35n period=100n
Xprcx prcx_b 0 phase level={vbst} t1=53.21n t2=102.65n period=100n
Xprcxn prcx_n 0 phasebar level={vdd} t1=53.21n t2=102.65n period=100n
Xdnxn dnx_n 0 phasebar level={vdd} t1=78.76n t2=102.09n period=100n
Xdnxv dnx_v 0 phase level={vdd} t1=78.76n t2=102.09n period=100n
Xtx tx 0 phase level={vdd} t1=53.30n t2=103.79n period=100n
Xrsty rsty_b 0 phase level={vbst} t1=53.24n t2=102.03n period=100n
Xsmpy smpy_b 0 phase level={vbst} t1=53.52n t2=102.20n period=100n
Xsmpyv smpy 0 phase level={vdd} t1=53.52n t2=102.20n period=100n
Xdzy dzy_b 0 phase level={vbst} t1=53.66n t2=102.34n period=100n
Xhcsy hcsy_b 0 phase level={vbst} t1=3.18n t2=26.97n period=100n
Xhldy hldy_b 0 phase level={vbst} t1=3.22n t2=27.35n period=100n
Xhldyn hldy_n 0 phasebar level={vdd} t1=3.22n t2=27.35n period=100n
Xprcy prcy_b 0 phase level={vbst} t1=3.13n t2=52.62n period=100n
Xprcyn prcy_n 0 phasebar level={vdd} t1=3.13n t2=52.62n period=100n
Xdpyv dpy_v 0 phase level={vdd} t1=28.76n t2=52.09n period=100n
Xdpyn dpy_n 0 phasebar level={vdd} t1=28.76n t2=52.09n period=100n
Xty ty 0 phase level={vdd} t1=3.22n t2=53.76n period=100n
Xext ext 0 phase level={vdd} t1=3.60n t2=27.75n period=50n
Xcm1 cm1_b 0 phase level={vbst} t1=3.04n t2=26.97n period=50n
Xcm2 cm2_b 0 phase level={vbst} t1=28.13n t2=51.92n period=50n
Xgnext gnext 0 phasebar level={vdd+0.5} t1=0.38n t2=29.44n period=50n
Xgnextd gnextd 0 phasebar level={vdd+0.5} t1=0.59n t2=29.63n period=50n
* The op-amp leaves park at the first hold, as kb_phases releases it.
Vpark park 0 pwl(0 {vdd} 3n {vdd} 3.15n 0)
Vpd pd 0 0

* INPUT SWITCHES AND BANKS
Xbootxp vinp bcsxp smpx vdd 0 kb_bootsw
Xbootxn vinn bcsxn smpx vdd 0 kb_bootsw
Xbootyp vinp bcsyp smpy vdd 0 kb_bootsw
Xbootyn vinn bcsyn smpy vdd 0 kb_bootsw
Xbanks bcsxp bcsxn bcsyp bcsyn sxp sxn syp syn voutp voutn vrefp vrefn vcm vcmi
+ rstx_b hldx_b prcx_b smpx_b hldx_n prcx_n vdd vdd vdd dnx_n dnx_n dnx_n 0 0 0 dnx_v dnx_v dnx_v dzx_b dzx_b dzx_b
+ rsty_b hldy_b prcy_b smpy_b hldy_n prcy_n vdd vdd vdd dpy_n dpy_n dpy_n 0 0 0 dpy_v dpy_v dpy_v
+ dzy_b dzy_b dzy_b hcsx_b hcsy_b vdd 0 kb_banks

* OP-AMP
Xop sxp sxn syp syn voutp voutn vcm vcmi ibias tx ty ext pd park cm1_b cm2_b vdd 0 kb_opamp

* NEXT STAGE AS IN THE HARNESS
XMnextp voutp gnextd nextp 0 sg13_lv_nmos w=10u l=0.13u ng=2
XMnextn voutn gnextd nextn 0 sg13_lv_nmos w=10u l=0.13u ng=2
XCnextp nextp nexttp cap_cmim w=25.8u l=25.8u
XCnextn nextn nexttn cap_cmim w=25.8u l=25.8u
XMnexttp nexttp gnext vcm_s 0 sg13_lv_nmos w=4u l=0.13u
XMnexttn nexttn gnext vcm_s 0 sg13_lv_nmos w=4u l=0.13u
XCcompp voutp 0 cap_cmim w=8.2u l=8.2u
XCcompn voutn 0 cap_cmim w=8.2u l=8.2u

* WIRE LOADS AS IN THE STAGE
Cw_sxp sxp 0 30f
Cw_sxn sxn 0 30f
Cw_syp syp 0 30f
Cw_syn syn 0 30f
Cw_outp voutp 0 100f
Cw_outn voutn 0 100f

.option method=gear klu rshunt=1e12
.tran 0.1n 610n 0 0.5n
.control
set num_threads=1
save v(voutp) v(voutn) v(vd)
run
let vout = v(voutp) - v(voutn)

* RESIDUES AT THE SAMPLING INSTANTS
* Bank Y amplifies up to 450.38 and 550.38 ns, bank X up to 500.38 and 600.38 ns.
meas tran vinput find v(vd) at=400e-9
let ideal = 4*vinput + 1.5
meas tran y1 find vout at=450.38e-9
meas tran x1 find vout at=500.38e-9
meas tran y2 find vout at=550.38e-9
meas tran x2 find vout at=600.38e-9
let mv = 1e3
let error_x_mv = ((x1 + x2)/2 - ideal)*mv
let error_y_mv = ((y1 + y2)/2 - ideal)*mv
let bank_split_mv = error_x_mv - error_y_mv
let repeat_mv = max(abs(x1 - x2), abs(y1 - y2))*mv
echo "error_x_mv = $&error_x_mv"
echo "error_y_mv = $&error_y_mv"
echo "bank_split_mv = $&bank_split_mv"
echo "repeat_mv = $&repeat_mv"
.endc
.end
