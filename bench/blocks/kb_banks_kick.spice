kb_banks sampling kick: input step at the start of sampling, charge left at the sampling instant
.param vbst_level=1.5 vcmi_level=0.50 vin=0
* Floating CMFB plates of the parked op-amp need rshunt for an operating point.
.option method=gear rshunt=1e12

* REFERENCES THROUGH 10 OHM
Vdd vdd 0 {vdd}
Vbst vbst 0 {vbst_level}
Vrefp vrefp_s 0 0.85
Rrefp vrefp_s vrefp 10
Vrefn vrefn_s 0 0.35
Rrefn vrefn_s vrefn 10
Vcm vcm_s 0 0.6
Rcm vcm_s vcm 10
Vcmi vcmi_s 0 {vcmi_level}
Rcmi vcmi_s vcmi 10

* LINE THROUGH 50 OHM
Vinp vinp_s 0 {0.6 + vin/2}
Rinp vinp_s vinp 50
Vinn vinn_s 0 {0.6 - vin/2}
Rinn vinn_s vinn 50

* PHASES OF BANK X
* Until 1 ns bank X ends a conversion: CS bottom plates at VCM, summing node at VCMI.
* Sampling then starts: the reset switch and CF1 to VCM close, and the input switches
* close 0.3 ns later. The reset switch opens at 48 ns, the sampling instant.
.subckt gate g c vbst
B1 g 0 V=V(vbst)*V(c)
.ends
.subckt gate_v g c
B1 g 0 V={vdd}*V(c)
.ends
.subckt gate_n g c
B1 g 0 V={vdd}*(1-V(c))
.ends
Vhcs chcs 0 PWL(0 1 1n 1 1.1n 0)
Vrst crst 0 PWL(0 1 48n 1 48.1n 0)
Vsmp csmp 0 PWL(0 0 1n 0 1.1n 1 48.3n 1 48.4n 0)
Vbsw cbsw 0 PWL(0 0 1.3n 0 1.4n 1 48.6n 1 48.7n 0)
Xg1 rstx_b crst vbst gate
Xg2 hcsx_b chcs vbst gate
Xg3 smpx_b csmp vbst gate
Xg4 dzx1_b csmp vbst gate
Xg5 dzx2_b csmp vbst gate
Xg6 dzx3_b csmp vbst gate
Xg7 smpx cbsw gate_v
Vlow low 0 0
Vhigh high 0 {vdd}

* BANK X WITH ITS INPUT SWITCHES, BANK Y IDLE
Xbootp vinp bcsxp smpx vdd 0 kb_bootsw
Xbootn vinn bcsxn smpx vdd 0 kb_bootsw
Xbanks bcsxp bcsxn bcsyp bcsyn sxp sxn syp syn voutp voutn vrefp vrefn vcm vcmi
+ rstx_b low low smpx_b high high high high high high high high low low low low low low dzx1_b dzx2_b dzx3_b
+ vbst low low low high high high high high high high high low low low low low low low low low
+ hcsx_b low vdd 0 kb_banks
Rbyp bcsyp vcm 1meg
Rbyn bcsyn vcm 1meg

* OP-AMP INPUTS ON THE SUMMING NODES
* Path Y amplifies and path X is idle, with its tail switch open, as in the sampling of bank X.
Xopamp sxp sxn syp syn voutp voutn vcm vcmi ibias low high low low high low low vdd 0 kb_opamp
Vib ib_m ibias 0
Bib 0 ib_m I = 20u/300.15*(temper+273.15)*max(0, tanh((1.0-v(ibias))/0.05))

.control
set num_threads=1
let worst = 0
let slope = 0
* input levels in mV: m500 is -500 mV differential, p250 is +250 mV
alterparam vin = -0.5
reset
tran 20p 49n 0 0.1n
meas tran vp find v(sxp) at=47.9n
meas tran vn find v(sxn) at=47.9n
let dev = v(sxp) - v(vcmi)
meas tran kmax max dev from=1n to=5n
meas tran kmin min dev from=1n to=5n
let left = 1e6*(vp - vn)
let kmv = 1e3*(kmax + kmin)
echo "kick_mv_vin_m500 = $&kmv"
echo "held_error_uv_vin_m500 = $&left"
let worst = max(worst, abs(left))

alterparam vin = -0.25
reset
tran 20p 49n 0 0.1n
meas tran vp find v(sxp) at=47.9n
meas tran vn find v(sxn) at=47.9n
let dev = v(sxp) - v(vcmi)
meas tran kmax max dev from=1n to=5n
meas tran kmin min dev from=1n to=5n
let left = 1e6*(vp - vn)
let kmv = 1e3*(kmax + kmin)
echo "kick_mv_vin_m250 = $&kmv"
echo "held_error_uv_vin_m250 = $&left"
let worst = max(worst, abs(left))

alterparam vin = 0
reset
tran 20p 49n 0 0.1n
meas tran vp find v(sxp) at=47.9n
meas tran vn find v(sxn) at=47.9n
let dev = v(sxp) - v(vcmi)
meas tran kmax max dev from=1n to=5n
meas tran kmin min dev from=1n to=5n
let left = 1e6*(vp - vn)
let kmv = 1e3*(kmax + kmin)
echo "kick_mv_vin_zero = $&kmv"
echo "held_error_uv_vin_zero = $&left"
let worst = max(worst, abs(left))

alterparam vin = 0.25
reset
tran 20p 49n 0 0.1n
meas tran vp find v(sxp) at=47.9n
meas tran vn find v(sxn) at=47.9n
let dev = v(sxp) - v(vcmi)
meas tran kmax max dev from=1n to=5n
meas tran kmin min dev from=1n to=5n
let left = 1e6*(vp - vn)
let kmv = 1e3*(kmax + kmin)
echo "kick_mv_vin_p250 = $&kmv"
echo "held_error_uv_vin_p250 = $&left"
let worst = max(worst, abs(left))

alterparam vin = 0.5
reset
tran 20p 49n 0 0.1n
meas tran vp find v(sxp) at=47.9n
meas tran vn find v(sxn) at=47.9n
let dev = v(sxp) - v(vcmi)
meas tran kmax max dev from=1n to=5n
meas tran kmin min dev from=1n to=5n
let left = 1e6*(vp - vn)
let kmv = 1e3*(kmax + kmin)
echo "kick_mv_vin_p500 = $&kmv"
echo "held_error_uv_vin_p500 = $&left"
let worst = max(worst, abs(left))
echo "held_error_max_uv = $&worst"
.endc
.end
