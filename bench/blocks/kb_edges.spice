kb_edges order of PHA, the back end's switch and the stage phases at CLK rise
* Four conversions after READY carry the codes +2 (bank Y), -2 (X), -3 (Y) and +3 (X).
* They end at the CLK rises at 110, 160, 210 and 260 ns, because kb_phases retimes READY
* twice.

* SUPPLIES
* Every supply ramps up from zero with UIC because the operating point of the flops fails
* at ss_cold. VBST comes from a source at the pump's regulated level, because the pump
* needs about 0.5 us to settle and only its drivers are under test.
vvdd vdd 0 pwl(0 0 5n {vdd})
vvddd vddd 0 pwl(0 0 5n {vddd})
vvbst vbst 0 pwl(0 0 5n {1.4*vdd})

* CLOCK INPUT AS IN THE STAGE
vclk clksrc 0 pulse(0 {vddd} 10n 100p 100p 24.9n 50n)
rclk clksrc clk 50
xclkbuf clki clk vddd 0 sg13g2_buf_4
* sequencer clock pins and wire
cclki clki 0 20f

* RUN AND READY
* READY is launched from clki by the sequencer, so it changes just after a CLK rise.
vrun runsrc 0 pwl(0 0 7n 0 7.05n {vddd})
vrdy rdysrc 0 pwl(0 0 10.4n 0 10.45n {vddd})
xrunbuf run runsrc vddd 0 sg13g2_buf_2
xrdybuf ready rdysrc vddd 0 sg13g2_buf_2

* PHASES AND DAC DECODE
xphases clki run ready bank rstx rsty smpx smpy hldx hldy hcsx hcsy prcx prcy ampx ampy tx ty ext lat
+ cm1 cm2 ckp strobe park ready_out vddd 0 kb_phases
xdacdrv op1 op2 op3 op4 op5 op6 on1 on2 on3 on4 on5 on6 ampx ampy smpx smpy clki
+ dpx1 dpx2 dpx3 dnx1 dnx2 dnx3 dzx1 dzx2 dzx3 dpy1 dpy2 dpy3 dny1 dny2 dny3 dzy1 dzy2 dzy3
+ pha_core vddd 0 kb_dacdrv
xphabuf pha pha_core vddd 0 sg13g2_buf_4

* COMPARATOR RAILS
* A rail rises a delay cell after lat, as a comparator decides, and falls one gate
* after lat, as it resets. Bit k high puts comparator k above its threshold.
vbit1 bit1 0 pwl(0 0 70n 0 70.05n {vddd} 170n {vddd} 170.05n 0 220n 0 220.05n {vddd})
vbit25 bit25 0 pwl(0 0 70n 0 70.05n {vddd} 120n {vddd} 120.05n 0 220n 0 220.05n {vddd})
vbit6 bit6 0 pwl(0 0 220n 0 220.05n {vddd})
xbinv1 bitb1 bit1 vddd 0 sg13g2_inv_1
xbinv25 bitb25 bit25 vddd 0 sg13g2_inv_1
xbinv6 bitb6 bit6 vddd 0 sg13g2_inv_1
xlatd latd lat vddd 0 sg13g2_dlygate4sd1_1
xop1 op1 lat latd bit1 vddd 0 sg13g2_and3_1
xop2 op2 lat latd bit25 vddd 0 sg13g2_and3_1
xop3 op3 lat latd bit25 vddd 0 sg13g2_and3_1
xop4 op4 lat latd bit25 vddd 0 sg13g2_and3_1
xop5 op5 lat latd bit25 vddd 0 sg13g2_and3_1
xop6 op6 lat latd bit6 vddd 0 sg13g2_and3_1
xon1 on1 lat latd bitb1 vddd 0 sg13g2_and3_1
xon2 on2 lat latd bitb25 vddd 0 sg13g2_and3_1
xon3 on3 lat latd bitb25 vddd 0 sg13g2_and3_1
xon4 on4 lat latd bitb25 vddd 0 sg13g2_and3_1
xon5 on5 lat latd bitb25 vddd 0 sg13g2_and3_1
xon6 on6 lat latd bitb6 vddd 0 sg13g2_and3_1

* BOOSTED AND VDD-LEVEL DRIVERS AS LOADS
* Sizes as in kb_boost. The outputs are left open, because only the input load of each
* driver matters here.
xdrstx rstx rstx_b vbst vdd 0 kb_boost_drv wna=3u wnb=1.5u wpa=1.2u wpb=0.4u wpo=4u wno=5u ngo=1
xdhldx hldx hldx_b vbst vdd 0 kb_boost_drv wna=7.5u wnb=2u wpa=3u wpb=0.6u wpo=12u wno=12u ngo=3
xdprcx prcx prcx_b vbst vdd 0 kb_boost_drv wna=3u wnb=1.5u wpa=1.2u wpb=0.4u wpo=4u wno=5u ngo=1
xvprcx prcx_n prcx vdd 0 sg13g2_inv_4
xvhldx hldx_n hldx vdd 0 sg13g2_inv_8
xdsmpx smpx smpx_b vbst vdd 0 kb_boost_drv
xdhcsx hcsx hcsx_b vbst vdd 0 kb_boost_drv wna=3u wnb=1.5u wpa=1.2u wpb=0.4u wpo=4u wno=5u ngo=1
xdrsty rsty rsty_b vbst vdd 0 kb_boost_drv wna=3u wnb=1.5u wpa=1.2u wpb=0.4u wpo=4u wno=5u ngo=1
xdhldy hldy hldy_b vbst vdd 0 kb_boost_drv wna=7.5u wnb=2u wpa=3u wpb=0.6u wpo=12u wno=12u ngo=3
xdprcy prcy prcy_b vbst vdd 0 kb_boost_drv wna=3u wnb=1.5u wpa=1.2u wpb=0.4u wpo=4u wno=5u ngo=1
xvprcy prcy_n prcy vdd 0 sg13g2_inv_4
xvhldy hldy_n hldy vdd 0 sg13g2_inv_8
xdsmpy smpy smpy_b vbst vdd 0 kb_boost_drv
xdhcsy hcsy hcsy_b vbst vdd 0 kb_boost_drv wna=3u wnb=1.5u wpa=1.2u wpb=0.4u wpo=4u wno=5u ngo=1
xdcm1 cm1 cm1_b vbst vdd 0 kb_boost_drv
xdcm2 cm2 cm2_b vbst vdd 0 kb_boost_drv
xvdpx1n dpx1_n dpx1 vdd 0 sg13g2_inv_4
xvdpx1v dpx1_v dpx1 vdd 0 sg13g2_buf_2
xvdpx2n dpx2_n dpx2 vdd 0 sg13g2_inv_4
xvdpx2v dpx2_v dpx2 vdd 0 sg13g2_buf_2
xvdpx3n dpx3_n dpx3 vdd 0 sg13g2_inv_4
xvdpx3v dpx3_v dpx3 vdd 0 sg13g2_buf_2
xvdnx1n dnx1_n dnx1 vdd 0 sg13g2_inv_4
xvdnx1v dnx1_v dnx1 vdd 0 sg13g2_buf_2
xvdnx2n dnx2_n dnx2 vdd 0 sg13g2_inv_4
xvdnx2v dnx2_v dnx2 vdd 0 sg13g2_buf_2
xvdnx3n dnx3_n dnx3 vdd 0 sg13g2_inv_4
xvdnx3v dnx3_v dnx3 vdd 0 sg13g2_buf_2
xddzx1 dzx1 dzx1_b vbst vdd 0 kb_boost_drv
xddzx2 dzx2 dzx2_b vbst vdd 0 kb_boost_drv
xddzx3 dzx3 dzx3_b vbst vdd 0 kb_boost_drv
xvdpy1n dpy1_n dpy1 vdd 0 sg13g2_inv_4
xvdpy1v dpy1_v dpy1 vdd 0 sg13g2_buf_2
xvdpy2n dpy2_n dpy2 vdd 0 sg13g2_inv_4
xvdpy2v dpy2_v dpy2 vdd 0 sg13g2_buf_2
xvdpy3n dpy3_n dpy3 vdd 0 sg13g2_inv_4
xvdpy3v dpy3_v dpy3 vdd 0 sg13g2_buf_2
xvdny1n dny1_n dny1 vdd 0 sg13g2_inv_4
xvdny1v dny1_v dny1 vdd 0 sg13g2_buf_2
xvdny2n dny2_n dny2 vdd 0 sg13g2_inv_4
xvdny2v dny2_v dny2 vdd 0 sg13g2_buf_2
xvdny3n dny3_n dny3 vdd 0 sg13g2_inv_4
xvdny3v dny3_v dny3 vdd 0 sg13g2_buf_2
xddzy1 dzy1 dzy1_b vbst vdd 0 kb_boost_drv
xddzy2 dzy2 dzy2_b vbst vdd 0 kb_boost_drv
xddzy3 dzy3 dzy3_b vbst vdd 0 kb_boost_drv

* OTHER LOADS
* wire as in the stage, plus the gates of kb_bootsw, kb_opamp and six kb_comp
cbank bank 0 10f
crstx rstx 0 10f
crsty rsty 0 10f
csmpx smpx 0 35f
csmpy smpy 0 35f
chldx hldx 0 10f
chldy hldy 0 10f
chcsx hcsx 0 10f
chcsy hcsy 0 10f
cprcx prcx 0 10f
cprcy prcy 0 10f
campx ampx 0 10f
campy ampy 0 10f
ctx tx 0 60f
cty ty 0 60f
cext ext 0 60f
clat lat 0 70f
ccm1 cm1 0 10f
ccm2 cm2 0 10f
cckp ckp 0 15f
cstrobe strobe 0 15f
cpark park 0 10f
cop1 op1 0 5f
cop2 op2 0 5f
cop3 op3 0 5f
cop4 op4 0 5f
cop5 op5 0 5f
cop6 op6 0 5f
con1 on1 0 5f
con2 on2 0 5f
con3 on3 0 5f
con4 on4 0 5f
con5 on5 0 5f
con6 on6 0 5f
cdpx1 dpx1 0 5f
cdpx2 dpx2 0 5f
cdpx3 dpx3 0 5f
cdnx1 dnx1 0 5f
cdnx2 dnx2 0 5f
cdnx3 dnx3 0 5f
cdzx1 dzx1 0 5f
cdzx2 dzx2 0 5f
cdzx3 dzx3 0 5f
cdpy1 dpy1 0 5f
cdpy2 dpy2 0 5f
cdpy3 dpy3 0 5f
cdny1 dny1 0 5f
cdny2 dny2 0 5f
cdny3 dny3 0 5f
cdzy1 dzy1 0 5f
cdzy2 dzy2 0 5f
cdzy3 dzy3 0 5f

* NEXT STAGE AS IN THE HARNESS
* The op-amp output sits at a full-scale residue behind 200 ohm. The top-plate switches
* (gnext) set the sampling instant, and the input switches (gnextd) open later.
vvnext vnext 0 pwl(0 0 5n {vdd})
vvbnext vbnext 0 pwl(0 0 5n {vdd+0.5})
vcm vcm 0 0.6
voutp_s voutp_s 0 0.85
voutn_s voutn_s 0 0.35
routp voutp_s voutp 200
routn voutn_s voutn 200
xnextdrv pha gnext vbnext vnext 0 kb_boost_drv wpo=3u wno=2u
xnextdly phad pha vnext 0 sg13g2_dlygate4sd2_1
xnextdrvd phad gnextd vbnext vnext 0 kb_boost_drv wpo=3u wno=2u
xmnextp voutp gnextd nextp 0 sg13_lv_nmos w=10u l=0.13u ng=2
xmnextn voutn gnextd nextn 0 sg13_lv_nmos w=10u l=0.13u ng=2
xcnextp nextp nexttp cap_cmim w=25.8u l=25.8u
xcnextn nextn nexttn cap_cmim w=25.8u l=25.8u
xmnexttp nexttp gnext vcm 0 sg13_lv_nmos w=4u l=0.13u
xmnexttn nexttn gnext vcm 0 sg13_lv_nmos w=4u l=0.13u
xccompp voutp 0 cap_cmim w=8.2u l=8.2u
xccompn voutn 0 cap_cmim w=8.2u l=8.2u

* A maximum step of 0.2 ns leaves the edges to the step control. At tt a run at 0.05 ns
* moved no figure by more than 1 ps and took 20% more CPU.
.option method=gear reltol=1e-4
.tran 10p 276n 0 0.2n uic
.save v(vddd) v(vbnext) v(clk) v(pha) v(gnext) v(gnextd)
.save v(dpx1) v(dpx2) v(dpx3) v(dnx1) v(dnx2) v(dnx3) v(dzx1) v(dzx2) v(dzx3)
.save v(dpy1) v(dpy2) v(dpy3) v(dny1) v(dny2) v(dny3) v(dzy1) v(dzy2) v(dzy3)
.save v(prcx) v(prcy) v(hldx) v(hldy) v(hcsx) v(hcsy) v(tx) v(ty) v(ext) v(cm1) v(cm2)
.save v(rstx) v(rsty) v(smpx) v(smpy) v(lat)

.control
run
let half = vecmax(v(vddd)) / 2
let gate_half = vecmax(v(vbnext)) / 2
let missing = 0

* GROUPS
* 0 dac, 1 prc, 2 hld, 3 hcs, 4 tail, 5 ext, 6 cm, 7 sample, 8 lat
compose group values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 2 2 3 3 4 4 5 6 6 7 7 7 7 8
compose worst_edge values 1 1 1 1 1 1 1 1 1
let worst_pha = 0
let worst_gate = 0
let worst_input = 0
let worst_hold = 1
let worst_rise = 1

* EDGES AT CLK RISE
foreach t0 108n 158n 208n 258n
  let tclk = -1
  let tpha = -1
  let tgate = -1
  let tinput = -1
  let tend = $t0 + 15n
  meas tran tclk when v(clk)=$&half rise=1 from=$t0 to=$&tend
  meas tran tpha when v(pha)=$&half fall=1 from=$t0 to=$&tend
  meas tran tgate when v(gnext)=$&gate_half fall=1 from=$t0 to=$&tend
  meas tran tinput when v(gnextd)=$&gate_half fall=1 from=$t0 to=$&tend
  if tclk < 0
    let missing = missing + 1
  end
  if tpha < 0
    let missing = missing + 1
  end
  if tgate < 0
    let missing = missing + 1
  end
  if tinput < 0
    let missing = missing + 1
  end
  let tend = tclk + 15n
  compose first values 1 1 1 1 1 1 1 1 1
  let k = 0
  foreach sig dpx1 dpx2 dpx3 dnx1 dnx2 dnx3 dzx1 dzx2 dzx3 dpy1 dpy2 dpy3 dny1 dny2 dny3 dzy1 dzy2 dzy3 prcx prcy hldx hldy hcsx hcsy tx ty ext cm1 cm2 rstx rsty smpx smpy lat
    let edge = 1
    meas tran edge when v($sig)=$&half cross=1 from=$&tclk to=$&tend
    let g = group[k]
    let first[g] = min(first[g], edge)
    let k = k + 1
  end
  if vecmax(first) > 0.5
    let missing = missing + 1
  end
  let worst_edge = min(worst_edge, first - tclk)
  let worst_pha = max(worst_pha, tpha - tclk)
  let worst_gate = max(worst_gate, tgate - tclk)
  let worst_input = max(worst_input, tinput - tclk)
  let worst_hold = min(worst_hold, vecmin(first) - tgate)
end

* CODE AND PHA AT CLK FALL
* expected drives dpx1 .. dzy3 of each conversion, read 14 ns after CLK fall
compose expect values 0 0 0 0 0 0 1 1 1 1 1 0 0 0 0 0 0 1
+ 0 0 0 1 1 0 0 0 1 0 0 0 0 0 0 1 1 1
+ 0 0 0 0 0 0 1 1 1 0 0 0 1 1 1 0 0 0
+ 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1
let decode_errors = 0
let k = 0
foreach t0 83n 133n 183n 233n
  let tclk = -1
  meas tran tclk when v(clk)=$&half fall=1 from=$t0
  if tclk < 0
    let missing = missing + 1
  end
  let tend = tclk + 15n
  let tread = tclk + 14n
  let last = -1
  foreach sig dpx1 dpx2 dpx3 dnx1 dnx2 dnx3 dzx1 dzx2 dzx3 dpy1 dpy2 dpy3 dny1 dny2 dny3 dzy1 dzy2 dzy3
    let edge = -1
    meas tran edge when v($sig)=$&half rise=1 from=$&tclk to=$&tend
    let last = max(last, edge)
    let level = -1
    meas tran level find v($sig) at=$&tread
    if level < -0.5
      let missing = missing + 1
    end
    let high = 0
    if level > half
      let high = 1
    end
    if high <> expect[k]
      let decode_errors = decode_errors + 1
    end
    let k = k + 1
  end
  let trise = -1
  meas tran trise when v(pha)=$&half rise=1 from=$&tclk to=$&tend
  if last < 0
    let missing = missing + 1
  end
  if trise < 0
    let missing = missing + 1
  end
  let worst_rise = min(worst_rise, trise - last)
end

* FIGURES
* a failed measure or a wrong code makes every figure fail
let ns = 1e9
if missing + decode_errors > 0
  let ns = -1e9
end
echo "measure_failures = $&missing"
echo "decode_errors = $&decode_errors"
let clk_to_pha_ns = worst_pha * ns
let clk_to_gnext_ns = worst_gate * ns
let clk_to_gnextd_ns = worst_input * ns
let edge_ns = worst_edge * ns
let clk_to_dac_ns = edge_ns[0]
let clk_to_prc_ns = edge_ns[1]
let clk_to_hld_ns = edge_ns[2]
let clk_to_hcs_ns = edge_ns[3]
let clk_to_tail_ns = edge_ns[4]
let clk_to_ext_ns = edge_ns[5]
let clk_to_cm_ns = edge_ns[6]
let clk_to_sample_ns = edge_ns[7]
let clk_to_lat_ns = edge_ns[8]
let hold_margin_ns = worst_hold * ns
let pha_rise_margin_ns = worst_rise * ns
echo "clk_to_pha_ns = $&clk_to_pha_ns"
echo "clk_to_gnext_ns = $&clk_to_gnext_ns"
echo "clk_to_gnextd_ns = $&clk_to_gnextd_ns"
echo "clk_to_dac_ns = $&clk_to_dac_ns"
echo "clk_to_prc_ns = $&clk_to_prc_ns"
echo "clk_to_hld_ns = $&clk_to_hld_ns"
echo "clk_to_hcs_ns = $&clk_to_hcs_ns"
echo "clk_to_tail_ns = $&clk_to_tail_ns"
echo "clk_to_ext_ns = $&clk_to_ext_ns"
echo "clk_to_cm_ns = $&clk_to_cm_ns"
echo "clk_to_sample_ns = $&clk_to_sample_ns"
echo "clk_to_lat_ns = $&clk_to_lat_ns"
echo "hold_margin_ns = $&hold_margin_ns"
echo "pha_rise_margin_ns = $&pha_rise_margin_ns"
.endc
.end
