kb_subadc phases, ladder, six comparators and DAC decode
* Seven processing periods after READY carry the levels -0.4 -0.25 -0.1 0 0.1 0.25
* 0.4 V, one for each code from -3 to +3. Bank Y takes the first period. Each code is
* checked on the thermometer outputs q1..q6 and on the DAC drives of its bank.

* SUPPLIES
* VDD and VDDD ramp up from zero with UIC to avoid the flop operating point.
vdd vdd 0 pwl(0 0 5n {vdd})
vddd vddd 0 pwl(0 0 5n {vddd})

* CLOCK, RUN AND READY THROUGH STDCELL DRIVERS
vclk clksrc 0 pulse(0 {vddd} 10n 100p 100p 24.9n 50n)
rclk clksrc clkin 50
xck1 clkb clkin vddd 0 sg13g2_inv_2
xck2 clk clkb vddd 0 sg13g2_inv_4
vrun runsrc 0 pwl(0 0 20n 0 20.1n {vddd})
vrdy rdysrc 0 pwl(0 0 61n 0 61.1n {vddd})
xrn run runsrc vddd 0 sg13g2_buf_1
xrd ready rdysrc vddd 0 sg13g2_buf_1
xpd pd run vddd 0 sg13g2_inv_1

* RESIDUE LINE (op-amp output through 200 ohm into 1 pF)
vsig sig 0 pwl(0 0 115n 0 115.5n -0.4 165n -0.4 165.5n -0.25 215n -0.25 215.5n -0.1
+ 265n -0.1 265.5n 0 315n 0 315.5n 0.1 365n 0.1 365.5n 0.25 415n 0.25 415.5n 0.4)
esp srcp 0 value={0.6 + v(sig)/2}
esn srcn 0 value={0.6 - v(sig)/2}
rsp srcp voutp 200
rsn srcn voutn 200
cvp voutp 0 1p
cvn voutn 0 1p

* REFERENCES FOR THE LADDER
vrlp vrlps 0 0.85
vrln vrlns 0 0.35
rrlp vrlps vrlp 10
rrln vrlns vrln 10

* SUB-ADC
xphases clk run ready bank rstx rsty smpx smpy hldx hldy hcsx hcsy prcx prcy ampx ampy tx ty ext lat cm1 cm2 ckp
+ strobe park ready_out vddd 0 kb_phases
xladder vrlp vrln pd t3 t5 t7 t9 t11 t13 vdd 0 kb_ladder
xcomp1 voutp voutn t3 t13 lat pd op1 on1 q1 vdd 0 kb_comp
xcomp2 voutp voutn t5 t11 lat pd op2 on2 q2 vdd 0 kb_comp
xcomp3 voutp voutn t7 t9 lat pd op3 on3 q3 vdd 0 kb_comp
xcomp4 voutp voutn t9 t7 lat pd op4 on4 q4 vdd 0 kb_comp
xcomp5 voutp voutn t11 t5 lat pd op5 on5 q5 vdd 0 kb_comp
xcomp6 voutp voutn t13 t3 lat pd op6 on6 q6 vdd 0 kb_comp
xdacdrv op1 op2 op3 op4 op5 op6 on1 on2 on3 on4 on5 on6
+ ampx ampy smpx smpy clk dpx1 dpx2 dpx3 dnx1 dnx2 dnx3 dzx1 dzx2 dzx3
+ dpy1 dpy2 dpy3 dny1 dny2 dny3 dzy1 dzy2 dzy3 pha vddd 0 kb_dacdrv

* LOADS
* booster driver inputs 5 fF plus wire, op-amp tail switches 30 fF, pins 30 fF
crstx rstx 0 10f
crsty rsty 0 10f
chldx hldx 0 10f
chldy hldy 0 10f
cprcx prcx 0 10f
cprcy prcy 0 10f
csmpx smpx 0 15f
csmpy smpy 0 15f
ctx tx 0 30f
cty ty 0 30f
cext ext 0 30f
ccm1 cm1 0 10f
ccm2 cm2 0 10f
cckp ckp 0 10f
cbank bank 0 30f
cpha pha 0 30f
cdpx1 dpx1 0 10f
cdpx2 dpx2 0 10f
cdpx3 dpx3 0 10f
cdnx1 dnx1 0 10f
cdnx2 dnx2 0 10f
cdnx3 dnx3 0 10f
cdzx1 dzx1 0 10f
cdzx2 dzx2 0 10f
cdzx3 dzx3 0 10f
cdpy1 dpy1 0 10f
cdpy2 dpy2 0 10f
cdpy3 dpy3 0 10f
cdny1 dny1 0 10f
cdny2 dny2 0 10f
cdny3 dny3 0 10f
cdzy1 dzy1 0 10f
cdzy2 dzy2 0 10f
cdzy3 dzy3 0 10f
* comparator rails wire load estimate
cop1 op1 0 10f
cop2 op2 0 10f
cop3 op3 0 10f
cop4 op4 0 10f
cop5 op5 0 10f
cop6 op6 0 10f
con1 on1 0 10f
con2 on2 0 10f
con3 on3 0 10f
con4 on4 0 10f
con5 on5 0 10f
con6 on6 0 10f

.option method=gear reltol=1e-4
.tran 20p 470n 0 0.5n uic
.save v(vddd) v(clk) v(lat) v(pha) v(ampx) v(ampy) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
+ v(dpx1) v(dpx2) v(dpx3) v(dnx1) v(dnx2) v(dnx3) v(dzx1) v(dzx2) v(dzx3)
+ v(dpy1) v(dpy2) v(dpy3) v(dny1) v(dny2) v(dny3) v(dzy1) v(dzy2) v(dzy3)

.control
run
let half = vecmax(v(vddd)) / 2
let errors = 0
let missing = 0
let worst_pha = 0
let j = 0
while j < 7
  let d = j - 3
  let t0 = 110n + j * 50n
  let tf = t0 + 20n
  let tcheck = t0 + 45n
  if j % 2 = 0
    set b = y
  else
    set b = x
  end

  * thermometer outputs
  let i = 1
  foreach q q1 q2 q3 q4 q5 q6
    let lvl = -1
    meas tran lvl find v($q) at=$&tcheck
    if lvl < -0.5
      let missing = missing + 1
    end
    let want = 0
    if i < d + 3.5
      let want = 1
    end
    let got = 0
    if lvl > half
      let got = 1
    end
    if got <> want
      let errors = errors + 1
    end
    let i = i + 1
  end

  * DAC drives of the processed bank
  foreach u 1 2 3
    let want_p = 0
    let want_n = 0
    if d > $u - 0.5
      let want_p = 1
    end
    if d < 0.5 - $u
      let want_n = 1
    end
    let want_z = 1 - want_p - want_n
    let k = 0
    foreach kind dp dn dz
      let lvl = -1
      meas tran lvl find v($kind$b$u) at=$&tcheck
      if lvl < -0.5
        let missing = missing + 1
      end
      let want = want_p
      if k = 1
        let want = want_n
      end
      if k = 2
        let want = want_z
      end
      let got = 0
      if lvl > half
        let got = 1
      end
      if got <> want
        let errors = errors + 1
      end
      let k = k + 1
    end
  end

  * lat rise to PHA rise
  let tl = -1
  let tp = 1
  meas tran tl when v(lat)=$&half rise=1 from=$&tf
  meas tran tp when v(pha)=$&half rise=1 from=$&tf
  let worst_pha = max(worst_pha, tp - tl)
  let j = j + 1
end
let errors = errors + missing
let lat_to_pha_ns = worst_pha * 1e9
echo "code_errors = $&errors"
echo "lat_to_pha_ns = $&lat_to_pha_ns"
.endc
.end
