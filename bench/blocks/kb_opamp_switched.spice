kb_opamp switched as in the stage: both banks, tail steering, cascode gates and CMFB
* The phases are bench sources at the edges that kb_edges gives at tt, relative to the
* CLK rise: bank Y holds from 3.2 ns and amplifies from 27.4 ns, bank X does the same
* 50 ns later. Bank X converts -0.33 V (code -3), so its amplify moves the output by 0.51 V,
* the largest step of the stage, and its hold starts 0.79 V from the residue of bank Y, which
* converts +0.49 V (code +3). The first four periods are not judged.
.param vcmi=0.50 vbst=1.55 tr=0.15n
.param vinx=-0.33 viny=0.49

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
* X samples until 52.0 ns of each 100 ns cycle and Y until 2.0 ns.
Vline vd 0 pulse({viny} {vinx} 8n 0.5n 0.5n 49.5n 100n)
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
.tran 0.1n 610n 0 0.5n
.control
set num_threads=1
save v(voutp) v(voutn) v(xop.vbc) v(xop.vbr) v(xop.dxp) v(xop.srcx) v(xop.dyp) v(xop.srcy) v(vd) i(vdd)
run
let vout = v(voutp) - v(voutn)
let vbc = v(xop.vbc)

* RESIDUES AT THE SAMPLING INSTANTS
* Four conversions from 450 ns on; each bank sampled its input 48.35 ns before its
* residue is sampled. code is the DAC's step, -3 for X and +3 for Y.
let worst_error = 0
let worst_drift = 0
let error_sum = 0
foreach ts 450.38e-9 500.38e-9 550.38e-9 600.38e-9
  let tin = $ts - 48.35e-9
  let before = $ts - 5e-9
  meas tran vsample find vout at=$ts
  meas tran vbefore find vout at=$&before
  meas tran vinput find v(vd) at=$&tin
  let code = 6*(vinput gt 0) - 3
  let error = vsample - (4*vinput - 0.5*code)
  let error_sum = error_sum + error
  let worst_error = max(worst_error, abs(error))
  let worst_drift = max(worst_drift, abs(vsample - vbefore))
end

* HOLD VALUES
* CS floats at 26.97 ns (bank Y) and 76.97 ns (bank X) of each cycle.
let worst_hold = 0
foreach th 526.9e-9 576.9e-9
  let tin = $th - 24.9e-9
  meas tran vheld find vout at=$th
  meas tran vinput find v(vd) at=$&tin
  let hold_error_mv = (vheld - vinput)*1e3
  let worst_hold = max(worst_hold, abs(hold_error_mv))
end

* CASCODE BIAS AND PAIR HEADROOM
* Hold of bank X starts at 553.2 ns and of bank Y at 503.2 ns.
meas tran vbc_before find vbc at=553.0e-9
meas tran vbc_low min vbc from=553.0e-9 to=556.0e-9
meas tran vbc_5ns find vbc at=558.2e-9
meas tran vbc_mean avg vbc from=500e-9 to=600e-9
meas tran vbr_mean avg v(xop.vbr) from=500e-9 to=600e-9
meas tran vbc_min min vbc from=400e-9 to=600e-9
meas tran vbc_max max vbc from=400e-9 to=600e-9
let vds_x = v(xop.dxp) - v(xop.srcx)
let vds_y = v(xop.dyp) - v(xop.srcy)
meas tran vds_x_hold find vds_x at=576.9e-9
meas tran vds_x_amp find vds_x at=600.3e-9
meas tran vds_y_hold find vds_y at=526.9e-9
meas tran vds_y_amp find vds_y at=550.3e-9
meas tran idd avg i(vdd) from=500e-9 to=600e-9

let mv = 1e3
let residue_error_mv = worst_error*mv
let common_error_mv = error_sum/4*mv
let amp_drift_mv = worst_drift*mv
let vbc_dip_mv = (vbc_before - vbc_low)*mv
let vbc_5ns_mv = (vbc_before - vbc_5ns)*mv
let vbc_ripple_mv = (vbc_max - vbc_min)*mv
let vbc_mean_v = vbc_mean
let pair_vds_min_mv = min(min(vds_x_hold, vds_x_amp), min(vds_y_hold, vds_y_amp))*mv
let supply_ma = -idd*1e3
echo "residue_error_mv = $&residue_error_mv"
echo "common_error_mv = $&common_error_mv"
echo "amp_drift_mv = $&amp_drift_mv"
echo "hold_error_mv = $&worst_hold"
echo "vbc_mean_v = $&vbc_mean_v"
let vbc_offset_mv = (vbc_mean - vbr_mean)*mv
echo "vbc_offset_mv = $&vbc_offset_mv"
echo "vbc_dip_mv = $&vbc_dip_mv"
echo "vbc_5ns_mv = $&vbc_5ns_mv"
echo "vbc_ripple_mv = $&vbc_ripple_mv"
echo "pair_vds_min_mv = $&pair_vds_min_mv"
echo "supply_ma = $&supply_ma"
.endc
.end
