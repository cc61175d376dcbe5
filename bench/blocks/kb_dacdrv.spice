kb_dacdrv decode delay, completion and glitches
* Eight amplify windows alternate between banks Y and X with the codes
* -3 -2 -1 0 1 2 3 0. Rails rise 1 ns after amp, and in the last window the rail op3
* comes 0.8 ns late so that PHA must wait for it. CLK falls 2 ns before each window
* and rises 1.9 ns before its end, as kb_phases' delayed clock places amp.

* SUPPLIES
vddd vddd 0 {vddd}

* RAILS, WINDOWS AND SAMPLE PHASES THROUGH STDCELL DRIVERS
vop1 sop1 0 pwl(0n 0 23n 0 23.05n {vddd} 34n {vddd} 34.05n 0 43n 0 43.05n {vddd} 54n {vddd} 54.05n 0 63n 0 63.05n {vddd} 74n {vddd} 74.05n 0 83n 0 83.05n {vddd} 94n {vddd} 94.05n 0 103n 0 103.05n {vddd} 114n {vddd} 114.05n 0 123n 0 123.05n {vddd} 134n {vddd} 134.05n 0 143n 0 143.05n {vddd} 154n {vddd} 154.05n 0)
von1 son1 0 pwl(0n 0 3n 0 3.05n {vddd} 14n {vddd} 14.05n 0)
vop2 sop2 0 pwl(0n 0 43n 0 43.05n {vddd} 54n {vddd} 54.05n 0 63n 0 63.05n {vddd} 74n {vddd} 74.05n 0 83n 0 83.05n {vddd} 94n {vddd} 94.05n 0 103n 0 103.05n {vddd} 114n {vddd} 114.05n 0 123n 0 123.05n {vddd} 134n {vddd} 134.05n 0 143n 0 143.05n {vddd} 154n {vddd} 154.05n 0)
von2 son2 0 pwl(0n 0 3n 0 3.05n {vddd} 14n {vddd} 14.05n 0 23n 0 23.05n {vddd} 34n {vddd} 34.05n 0)
vop3 sop3 0 pwl(0n 0 63n 0 63.05n {vddd} 74n {vddd} 74.05n 0 83n 0 83.05n {vddd} 94n {vddd} 94.05n 0 103n 0 103.05n {vddd} 114n {vddd} 114.05n 0 123n 0 123.05n {vddd} 134n {vddd} 134.05n 0 143.8n 0 143.85n {vddd} 154n {vddd} 154.05n 0)
von3 son3 0 pwl(0n 0 3n 0 3.05n {vddd} 14n {vddd} 14.05n 0 23n 0 23.05n {vddd} 34n {vddd} 34.05n 0 43n 0 43.05n {vddd} 54n {vddd} 54.05n 0)
vop4 sop4 0 pwl(0n 0 83n 0 83.05n {vddd} 94n {vddd} 94.05n 0 103n 0 103.05n {vddd} 114n {vddd} 114.05n 0 123n 0 123.05n {vddd} 134n {vddd} 134.05n 0)
von4 son4 0 pwl(0n 0 3n 0 3.05n {vddd} 14n {vddd} 14.05n 0 23n 0 23.05n {vddd} 34n {vddd} 34.05n 0 43n 0 43.05n {vddd} 54n {vddd} 54.05n 0 63n 0 63.05n {vddd} 74n {vddd} 74.05n 0 143n 0 143.05n {vddd} 154n {vddd} 154.05n 0)
vop5 sop5 0 pwl(0n 0 103n 0 103.05n {vddd} 114n {vddd} 114.05n 0 123n 0 123.05n {vddd} 134n {vddd} 134.05n 0)
von5 son5 0 pwl(0n 0 3n 0 3.05n {vddd} 14n {vddd} 14.05n 0 23n 0 23.05n {vddd} 34n {vddd} 34.05n 0 43n 0 43.05n {vddd} 54n {vddd} 54.05n 0 63n 0 63.05n {vddd} 74n {vddd} 74.05n 0 83n 0 83.05n {vddd} 94n {vddd} 94.05n 0 143n 0 143.05n {vddd} 154n {vddd} 154.05n 0)
vop6 sop6 0 pwl(0n 0 123n 0 123.05n {vddd} 134n {vddd} 134.05n 0)
von6 son6 0 pwl(0n 0 3n 0 3.05n {vddd} 14n {vddd} 14.05n 0 23n 0 23.05n {vddd} 34n {vddd} 34.05n 0 43n 0 43.05n {vddd} 54n {vddd} 54.05n 0 63n 0 63.05n {vddd} 74n {vddd} 74.05n 0 83n 0 83.05n {vddd} 94n {vddd} 94.05n 0 103n 0 103.05n {vddd} 114n {vddd} 114.05n 0 143n 0 143.05n {vddd} 154n {vddd} 154.05n 0)
vampx sampx 0 pwl(0n 0 22n 0 22.05n {vddd} 34n {vddd} 34.05n 0 62n 0 62.05n {vddd} 74n {vddd} 74.05n 0 102n 0 102.05n {vddd} 114n {vddd} 114.05n 0 142n 0 142.05n {vddd} 154n {vddd} 154.05n 0)
vsmpx ssmpx 0 pwl(0n {vddd} 20.5n {vddd} 20.55n 0 36n 0 36.05n {vddd} 60.5n {vddd} 60.55n 0 76n 0 76.05n {vddd} 100.5n {vddd} 100.55n 0 116n 0 116.05n {vddd} 140.5n {vddd} 140.55n 0 156n 0 156.05n {vddd})
vampy sampy 0 pwl(0n 0 2n 0 2.05n {vddd} 14n {vddd} 14.05n 0 42n 0 42.05n {vddd} 54n {vddd} 54.05n 0 82n 0 82.05n {vddd} 94n {vddd} 94.05n 0 122n 0 122.05n {vddd} 134n {vddd} 134.05n 0)
vsmpy ssmpy 0 pwl(0n {vddd} 0.5n {vddd} 0.55n 0 16n 0 16.05n {vddd} 40.5n {vddd} 40.55n 0 56n 0 56.05n {vddd} 80.5n {vddd} 80.55n 0 96n 0 96.05n {vddd} 120.5n {vddd} 120.55n 0 136n 0 136.05n {vddd})

xbop1 op1 sop1 vddd 0 sg13g2_buf_1
xbop2 op2 sop2 vddd 0 sg13g2_buf_1
xbop3 op3 sop3 vddd 0 sg13g2_buf_1
xbop4 op4 sop4 vddd 0 sg13g2_buf_1
xbop5 op5 sop5 vddd 0 sg13g2_buf_1
xbop6 op6 sop6 vddd 0 sg13g2_buf_1
xbon1 on1 son1 vddd 0 sg13g2_buf_1
xbon2 on2 son2 vddd 0 sg13g2_buf_1
xbon3 on3 son3 vddd 0 sg13g2_buf_1
xbon4 on4 son4 vddd 0 sg13g2_buf_1
xbon5 on5 son5 vddd 0 sg13g2_buf_1
xbon6 on6 son6 vddd 0 sg13g2_buf_1
xbampx ampx sampx vddd 0 sg13g2_buf_1
xbampy ampy sampy vddd 0 sg13g2_buf_1
xbsmpx smpx ssmpx vddd 0 sg13g2_buf_1
xbsmpy smpy ssmpy vddd 0 sg13g2_buf_1
vclk sclk 0 pulse(0 {vddd} 12.1n 50p 50p 7.95n 20n)
xbclk clk sclk vddd 0 sg13g2_buf_4

xdut op1 op2 op3 op4 op5 op6 on1 on2 on3 on4 on5 on6 ampx ampy smpx smpy clk
+ dpx1 dpx2 dpx3 dnx1 dnx2 dnx3 dzx1 dzx2 dzx3
+ dpy1 dpy2 dpy3 dny1 dny2 dny3 dzy1 dzy2 dzy3 pha vddd 0 kb_dacdrv

* LOADS
* booster driver input 5 fF plus wire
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
* comparator SR latch and wire on each rail, back end on PHA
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
cpha pha 0 30f

.option method=gear reltol=1e-4
.tran 10p 160n 0 0.2n
.save v(vddd) v(dpx1) v(dpx2) v(dpx3) v(dnx1) v(dnx2) v(dnx3) v(dzx1) v(dzx2) v(dzx3) v(dpy1) v(dpy2) v(dpy3) v(dny1) v(dny2) v(dny3) v(dzy1) v(dzy2) v(dzy3) v(pha) v(ampx) v(ampy)
.save v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(op4) v(on4) v(op5) v(on5) v(op6) v(on6)

.control
run
let half = vecmax(v(vddd)) / 2
let worst_delay = 0
let worst_pha_margin = 1
let worst_pha_lead = 1
let errors = 0
let glitch = 0
compose codes values 0 1 2 3 4 5 6 3
let missing = 0
let k = 0
while k < 8
  let t0 = k * 20n
  let d = codes[k] - 3
  let tamp = t0 + 2n
  let tlate = t0 + 13n
  let tglitch = t0 + 2.9n
  let tend = t0 + 14n
  let last = 0
  let trail = 0
  foreach r op1 op2 op3 op4 op5 op6 on1 on2 on3 on4 on5 on6
    let lvr = -1
    meas tran lvr find v($r) at=$&tlate
    if lvr < -0.5
      let missing = missing + 1
    end
    if lvr > half
      meas tran trr when v($r)=$&half rise=1 from=$&tamp
      let trail = max(trail, trr)
    end
  end
  foreach u 1 2 3
    if k % 2 = 0
      set b = y
    else
      set b = x
    end
    let want_p = 0
    let want_n = 0
    if d > $u - 0.5
      let want_p = 1
    end
    if d < 0.5 - $u
      let want_n = 1
    end
    let want_z = 1 - want_p - want_n
    let j = 0
    foreach kind dp dn dz
      let lvl = -1
      meas tran lvl find v($kind$b$u) at=$&tlate
      if lvl < -0.5
        let missing = missing + 1
      end
      meas tran pk max v($kind$b$u) from=$&tamp to=$&tglitch
      if pk > 0.1 * half
        let glitch = glitch + 1
      end
      let got = 0
      if lvl > half
        let got = 1
      end
      let want = want_p
      if j = 1
        let want = want_n
      end
      if j = 2
        let want = want_z
      end
      if got <> want
        let errors = errors + 1
      end
      if want > 0.5
        let tr = 1
        meas tran tr when v($kind$b$u)=$&half rise=1 from=$&tamp
        let last = max(last, tr)
      end
      let j = j + 1
    end
  end
  let worst_delay = max(worst_delay, last - trail)
  let tp = -1
  meas tran tp when v(pha)=$&half rise=1 from=$&tamp
  let worst_pha_margin = min(worst_pha_margin, tp - last)
  let tearly = t0 + 11n
  let tpf = 1
  meas tran tpf when v(pha)=$&half fall=1 from=$&tearly
  let taf = -1
  meas tran taf when v(amp$b)=$&half fall=1 from=$&tlate
  let worst_pha_lead = min(worst_pha_lead, taf - tpf)
  let k = k + 1
end
let code_to_switch_ns = worst_delay * 1e9
let pha_after_decode_ns = worst_pha_margin * 1e9
let pha_before_amp_ns = worst_pha_lead * 1e9
echo "code_to_switch_ns = $&code_to_switch_ns"
echo "pha_after_decode_ns = $&pha_after_decode_ns"
echo "pha_before_amp_ns = $&pha_before_amp_ns"
let errors = errors + missing
echo "decode_errors = $&errors"
echo "glitches = $&glitch"
.endc
.end
