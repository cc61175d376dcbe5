kb_banks switch on-resistance at the terminal voltages
.param vbst_level=1.58
.param vcmi_level=0.70

* REFERENCES AND PORTS
Vbst vbst 0 {vbst_level}
Vrefp vrefp 0 0.85
Vrefn vrefn 0 0.35
Vcm vcm 0 0.6
Vcmi vcmi 0 {vcmi_level}
Vsxp sxp 0 {vcmi_level}
Vsxn sxn 0 {vcmi_level}
Vsyp syp 0 {vcmi_level}
Vsyn syn 0 {vcmi_level}
Vbxp bcsxp 0 0.6
Vbxn bcsxn 0 0.6
Vbyp bcsyp 0 0.6
Vbyn bcsyn 0 0.6
Voutp voutp 0 0.6
Voutn voutn 0 0.6

* BOOSTED PHASES
* Each gate is VBST times its control source (0 or 1).
.subckt gate g c vbst
B1 g 0 V=V(vbst)*V(c)
.ends
* VDD-level phases, active high (_v) and active low (_n)
Vdd vdd 0 {vdd}
.subckt gate_v g c
B1 g 0 V={vdd}*V(c)
.ends
.subckt gate_n g c
B1 g 0 V={vdd}*(1-V(c))
.ends
Vcrstx crstx 0 0
Vchldx chldx 0 0
Vcprcx cprcx 0 0
Vcsmpx csmpx 0 0
Vcdpx1 cdpx1 0 0
Vcdnx1 cdnx1 0 0
Vcdzx1 cdzx1 0 0
Vcrsty crsty 0 0
Vchldy chldy 0 0
Vchcsx chcsx 0 0
Vchcsy chcsy 0 0
Xg1 rstx_b crstx vbst gate
Xg2 hldx_b chldx vbst gate
Xg3 prcx_b cprcx vbst gate
Xg4 smpx_b csmpx vbst gate
Xg5 dpx1_n cdpx1 gate_n
Xg5v dpx1_v cdpx1 gate_v
Xg6 dnx1_n cdnx1 gate_n
Xg6v dnx1_v cdnx1 gate_v
Xg12 hldx_n chldx gate_n
Xg13 prcx_n cprcx gate_n
Xg14 hldy_n chldy gate_n
Xg7 dzx1_b cdzx1 vbst gate
Xg8 rsty_b crsty vbst gate
Xg9 hldy_b chldy vbst gate
Xg10 hcsx_b chcsx vbst gate
Xg11 hcsy_b chcsy vbst gate
Vlow low 0 0
Vhigh high 0 {vdd}

Xbanks bcsxp bcsxn bcsyp bcsyn sxp sxn syp syn voutp voutn vrefp vrefn vcm vcmi
+ rstx_b hldx_b prcx_b smpx_b hldx_n prcx_n dpx1_n high high dnx1_n high high dpx1_v low low dnx1_v low low dzx1_b low low
+ rsty_b hldy_b low low hldy_n high high high high high high high low low low low low low low low low
+ hcsx_b hcsy_b vdd 0 kb_banks

.control
set wr_singlescale
let vstep = 0.01
op
* bottom of the VBST window
set vbstmin = "1.5"

* PORT-TO-PORT SWITCHES, DC
alter vcrstx dc = 1
alter vcrsty dc = 1
alter vsxp dc = 0.71
alter vsxn dc = 0.71
alter vsyp dc = 0.71
op
let r = vstep/abs(i(vsxp))
echo "ron_rst_xp = $&r"
let r = vstep/abs(i(vsxn))
echo "ron_rst_xn = $&r"
let r = vstep/abs(i(vsyp))
echo "ron_rst_yp = $&r"
alter vcrstx dc = 0
alter vcrsty dc = 0
alter vsxp dc = 0.70
alter vsxn dc = 0.70
alter vsyp dc = 0.70

alter vchcsx dc = 1
alter vchcsy dc = 1
alter vbxp dc = 0.61
alter vbxn dc = 0.61
alter vbyp dc = 0.61
op
let r = vstep/abs(i(vbxp))
echo "ron_hcs_xp = $&r"
let r = vstep/abs(i(vbxn))
echo "ron_hcs_xn = $&r"
let r = vstep/abs(i(vbyp))
echo "ron_hcs_yp = $&r"
alter vbxp dc = 0.6
alter vbxn dc = 0.6
alter vbyp dc = 0.6
alter vchcsx dc = 0
alter vchcsy dc = 0

* SWITCHES BEHIND A CF UNIT, AC
* The ac current is taken at the summing node, so only the path through the
* unit counts. The shunt at the bottom plate makes it read about 3% high.
let w = 2*pi*1e6

* CF array to the output in hold, and one prc, at three output levels
alter vchldx dc = 1
foreach vo 35 60 85
  alter voutp dc = 0.$vo
  alter voutn dc = 0.$vo
  alter @voutp[acmag] = 1
  alter vcprcx dc = 1
  ac lin 1 1meg 1meg
  let zp = 1/i(vsxp)
  let r = abs(real(zp))
echo "ron_cfarray_xp_0v$vo = $&r"
  alter vchldx dc = 0
  ac lin 1 1meg 1meg
  let zp = 1/i(vsxp)
  let r = abs(real(zp))
echo "ron_prc_xp_0v$vo = $&r"
  alter vcprcx dc = 0
  alter vchldx dc = 1
  ac lin 1 1meg 1meg
  let zp = 1/i(vsxp)
  let r = 3*abs(real(zp))
echo "ron_hldcf_unit_xp_0v$vo = $&r"
  alter @voutp[acmag] = 0
  alter @voutn[acmag] = 1
  alter vcprcx dc = 1
  ac lin 1 1meg 1meg
  let zn = 1/i(vsxn)
  let r = abs(real(zn))
echo "ron_cfarray_xn_0v$vo = $&r"
  alter @voutn[acmag] = 0
  alter vcprcx dc = 0
end
alter vchldx dc = 0
alter voutp dc = 0.6
alter voutn dc = 0.6

* CF1 and unit 2 to VCM
alter @vcm[acmag] = 1
alter vcsmpx dc = 1
ac lin 1 1meg 1meg
let r = abs(real(1/i(vsxp)))
echo "ron_smp_xp = $&r"
alter vcsmpx dc = 0
alter vcdzx1 dc = 1
ac lin 1 1meg 1meg
let r = abs(real(1/i(vsxp)))
echo "ron_dz_xp = $&r"
let r = abs(real(1/i(vsxn)))
echo "ron_dz_xn = $&r"
alter vcdzx1 dc = 0
alter @vcm[acmag] = 0

* DAC unit 2 to the references
alter vcdpx1 dc = 1
alter @vrefp[acmag] = 1
ac lin 1 1meg 1meg
let r = abs(real(1/i(vsxp)))
echo "ron_dp_vrefp_xp = $&r"
alter @vrefp[acmag] = 0
alter @vrefn[acmag] = 1
ac lin 1 1meg 1meg
let r = abs(real(1/i(vsxn)))
echo "ron_dp_vrefn_xn = $&r"
alter @vrefn[acmag] = 0
alter vcdpx1 dc = 0
alter vcdnx1 dc = 1
alter @vrefn[acmag] = 1
ac lin 1 1meg 1meg
let r = abs(real(1/i(vsxp)))
echo "ron_dn_vrefn_xp = $&r"
alter @vrefn[acmag] = 0
alter @vrefp[acmag] = 1
ac lin 1 1meg 1meg
let r = abs(real(1/i(vsxn)))
echo "ron_dn_vrefp_xn = $&r"
* WORST CASES AT THE LOWEST VBST
alter vbst dc = $vbstmin
echo "vbst_min = $vbstmin"
alter @vrefp[acmag] = 0
alter vcdnx1 dc = 0
alter voutp dc = 0.85
alter @voutp[acmag] = 1
alter vchldx dc = 1
alter vcprcx dc = 1
ac lin 1 1meg 1meg
let r = abs(real(1/i(vsxp)))
echo "ron_cfarray_xp_0v85_vbstmin = $&r"
alter vchldx dc = 0
alter vcprcx dc = 0
alter @voutp[acmag] = 0
alter vcdpx1 dc = 1
alter @vrefp[acmag] = 1
ac lin 1 1meg 1meg
let r = abs(real(1/i(vsxp)))
echo "ron_dp_vrefp_xp_vbstmin = $&r"
alter @vrefp[acmag] = 0
alter vcdpx1 dc = 0
alter vcrstx dc = 1
alter vsxp dc = 0.71
op
let r = vstep/abs(i(vsxp))
echo "ron_rst_xp_vbstmin = $&r"
.endc
.end
