kb_opamp settling with its tails, cascode gates and CMFB switched as in the stage, for the stage model
* The phases are those of the switched op-amp deck (the edges of kb_edges at tt). Bank X converts
* with code -3 and bank Y with code +3, and the line changes every period, so that the amplify steps
* run from 0.07 to 0.58 V and the hold steps from 0.1 to 0.68 V. The first two cycles are not
* judged. The output is written out for the fit in model/settling.py.
.param vcmi=0.50 vbst=1.55 tr=0.15n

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
* One level for each bank and 100 ns cycle: X samples until 52.0 ns of the cycle and Y until 2.0 ns
* of the next. X converts -0.47 to -0.30 V and Y 0.30 to 0.47 V, residues of -0.38 to +0.38 V.
Vline vd 0 pwl(0 0.49
+ 8n 0.49 8.5n -0.33 58n -0.33 58.5n 0.47
+ 108n 0.47 108.5n -0.40 158n -0.40 158.5n 0.30
+ 208n 0.30 208.5n -0.47 258n -0.47 258.5n 0.42
+ 308n 0.42 308.5n -0.30 358n -0.30 358.5n 0.35
+ 408n 0.35 408.5n -0.36 458n -0.36 458.5n 0.38
+ 508n 0.38 508.5n -0.44 558n -0.44 558.5n 0.44
+ 608n 0.44 608.5n -0.34 658n -0.34 658.5n 0.45
+ 708n 0.45 708.5n -0.42)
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
+ rsty_b hldy_b prcy_b smpy_b hldy_n prcy_n dpy_n dpy_n dpy_n vdd vdd vdd dpy_v dpy_v dpy_v 0 0 0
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
.tran 0.1n 801n 0 0.1n
.control
set num_threads=1
save v(voutp) v(voutn)
run
let vout = v(voutp) - v(voutn)
linearize vout
set wr_singlescale
set wr_vecnames
wrdata settling.txt vout

* WINDOWS IN EACH 100 NS CYCLE
* Hold runs from hld rising to hcs falling, and amplify from the DAC switches closing to the next
* stage's top plates opening. Bank Y's amplify ends in the next cycle.
echo "hold_x_start_ns = 53.27"
echo "hold_x_end_ns = 76.97"
echo "amp_x_start_ns = 78.76"
echo "amp_x_end_ns = 100.38"
echo "hold_y_start_ns = 3.22"
echo "hold_y_end_ns = 26.97"
echo "amp_y_start_ns = 28.76"
echo "amp_y_end_ns = 50.38"
echo "cycles = 8"
echo "judged_cycles = 6"
.endc
.end
