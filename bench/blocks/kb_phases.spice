kb_phases edge order, gaps and reset states
* CLK rises at 10 ns and every 50 ns after. RUN rises at 121 ns, READY 1 ns after
* the CLK rise at 210 ns, and RUN falls again at 461 ns. Bank X starts processing at
* the CLK rise at 360 ns and bank Y at 410 ns.

* SUPPLIES
* VDDD ramps up from zero with UIC because the operating point of the flops fails at
* ss_cold.
vddd vddd 0 pwl(0 0 5n {vddd})

* CLOCK AND SEQUENCER INPUTS THROUGH STDCELL DRIVERS
vclk clksrc 0 pulse(0 {vddd} 10n 100p 100p 24.9n 50n)
rclk clksrc clkin 50
xck1 clkb clkin vddd 0 sg13g2_inv_2
xck2 clk clkb vddd 0 sg13g2_inv_4
vrun runsrc 0 pwl(0 0 121n 0 121.1n {vddd} 461n {vddd} 461.1n 0)
vrdy rdysrc 0 pwl(0 0 211n 0 211.1n {vddd} 461n {vddd} 461.1n 0)
xrn run runsrc vddd 0 sg13g2_buf_1
xrd ready rdysrc vddd 0 sg13g2_buf_1

xdut clk run ready bank rstx rsty smpx smpy hldx hldy hcsx hcsy prcx prcy ampx ampy tx ty ext lat cm1 cm2 ckp strobe park ready_out vddd 0 kb_phases

* LOADS
* booster driver inputs 5 fF, kb_dacdrv gates 2 fF each, plus wire
cbank bank 0 20f
crstx rstx 0 10f
crsty rsty 0 10f
csmpx smpx 0 20f
csmpy smpy 0 20f
chldx hldx 0 10f
chldy hldy 0 10f
chcsx hcsx 0 10f
chcsy hcsy 0 10f
cprcx prcx 0 10f
cprcy prcy 0 10f
campx ampx 0 30f
campy ampy 0 30f
ctx tx 0 30f
cty ty 0 30f
cext ext 0 30f
clat lat 0 60f
ccm1 cm1 0 10f
ccm2 cm2 0 10f
cckp ckp 0 10f
cstrobe strobe 0 10f
cpark park 0 10f

.option method=gear reltol=1e-4
.tran 20p 500n 0 0.5n uic
.save v(vddd) v(clk) v(bank) v(rstx) v(rsty) v(smpx) v(smpy) v(hldx) v(hldy) v(hcsx) v(hcsy) v(prcx) v(prcy)
+ v(ampx) v(ampy) v(tx) v(ty) v(ext) v(lat) v(cm1) v(cm2) v(ckp) v(strobe) i(vddd)

.control
run
let half = vecmax(v(vddd)) / 2
let ns = 1e9

* EDGES AT CLK RISE, NEW BANK n, OLD BANK o
let worst_smp_hld = 1
let worst_smp_hcs = 1
let worst_hcs_hld = 1
let max_hcs_hld = 0
let worst_hcs_amp = 1
let worst_smp_prc = 1
let worst_amp_smp = 1
let worst_amp_rst = 1
let worst_prc_smp = 1
let worst_prc_rst = 1
let worst_amp_prc = 1
let worst_amp_rst_order = 1
let worst_rst_smp_order = 1
let worst_hld_amp = 1
let worst_hld_lat = 1
let worst_ext_amp = 1
let worst_cm = 1
let min_overlap = 1
let max_overlap = 0
let tsx = 0
let tsy = 0
let missing = 0
let pass = 0
while pass < 2
  if pass = 0
    set n = x
    set o = y
    let t0 = 360n
  else
    set n = y
    set o = x
    let t0 = 410n
  end
  let tclk = -1
  let amp_f = -1
  let rst_f = -1
  let smp_f = -1
  let prc_f = -1
  let hld_r = -1
  let hcs_r = -1
  let prc_r = -1
  let t_r = -1
  let t_f = -1
  let ort_r = -1
  let osm_r = -1
  let cm2_f = -1
  let cm1_r = -1
  let hld_f = -1
  let hcs_f = -1
  let ext_f = -1
  let amp_r = -1
  let lat_r = -1
  let cm1_f = -1
  let cm2_r = -1
  meas tran tclk when v(clk)=$&half rise=1 from=$&t0
  meas tran amp_f when v(amp$o)=$&half fall=1 from=$&t0
  meas tran rst_f when v(rst$n)=$&half fall=1 from=$&t0
  meas tran smp_f when v(smp$n)=$&half fall=1 from=$&t0
  meas tran prc_f when v(prc$o)=$&half fall=1 from=$&t0
  meas tran hld_r when v(hld$n)=$&half rise=1 from=$&t0
  meas tran hcs_r when v(hcs$n)=$&half rise=1 from=$&t0
  meas tran prc_r when v(prc$n)=$&half rise=1 from=$&t0
  meas tran t_r when v(t$n)=$&half rise=1 from=$&t0
  meas tran t_f when v(t$o)=$&half fall=1 from=$&t0
  meas tran ort_r when v(rst$o)=$&half rise=1 from=$&t0
  meas tran osm_r when v(smp$o)=$&half rise=1 from=$&t0
  meas tran cm2_f when v(cm2)=$&half fall=1 from=$&t0
  meas tran cm1_r when v(cm1)=$&half rise=1 from=$&t0
  let tf0 = t0 + 20n
  meas tran hld_f when v(hld$n)=$&half fall=1 from=$&tf0
  meas tran hcs_f when v(hcs$n)=$&half fall=1 from=$&tf0
  meas tran ext_f when v(ext)=$&half fall=1 from=$&tf0
  meas tran amp_r when v(amp$n)=$&half rise=1 from=$&tf0
  meas tran lat_r when v(lat)=$&half rise=1 from=$&tf0
  meas tran cm1_f when v(cm1)=$&half fall=1 from=$&tf0
  meas tran cm2_r when v(cm2)=$&half rise=1 from=$&tf0

  if tclk < 0
    let missing = missing + 1
  end
  if amp_f < 0
    let missing = missing + 1
  end
  if rst_f < 0
    let missing = missing + 1
  end
  if smp_f < 0
    let missing = missing + 1
  end
  if prc_f < 0
    let missing = missing + 1
  end
  if hld_r < 0
    let missing = missing + 1
  end
  if hcs_r < 0
    let missing = missing + 1
  end
  if prc_r < 0
    let missing = missing + 1
  end
  if t_r < 0
    let missing = missing + 1
  end
  if t_f < 0
    let missing = missing + 1
  end
  if ort_r < 0
    let missing = missing + 1
  end
  if osm_r < 0
    let missing = missing + 1
  end
  if cm2_f < 0
    let missing = missing + 1
  end
  if cm1_r < 0
    let missing = missing + 1
  end
  if hld_f < 0
    let missing = missing + 1
  end
  if hcs_f < 0
    let missing = missing + 1
  end
  if ext_f < 0
    let missing = missing + 1
  end
  if amp_r < 0
    let missing = missing + 1
  end
  if lat_r < 0
    let missing = missing + 1
  end
  if cm1_f < 0
    let missing = missing + 1
  end
  if cm2_r < 0
    let missing = missing + 1
  end

  let worst_smp_hld = min(worst_smp_hld, hld_r - smp_f)
  let worst_smp_hcs = min(worst_smp_hcs, hcs_r - smp_f)
  let worst_hcs_hld = min(worst_hcs_hld, hld_f - hcs_f)
  let max_hcs_hld = max(max_hcs_hld, hld_f - hcs_f)
  let worst_hcs_amp = min(worst_hcs_amp, amp_r - hcs_f)
  let worst_smp_prc = min(worst_smp_prc, prc_r - smp_f)
  let worst_amp_smp = min(worst_amp_smp, osm_r - amp_f)
  let worst_amp_rst = min(worst_amp_rst, ort_r - amp_f)
  let worst_prc_smp = min(worst_prc_smp, osm_r - prc_f)
  let worst_prc_rst = min(worst_prc_rst, ort_r - prc_f)
  let worst_amp_prc = min(worst_amp_prc, prc_f - amp_f)
  let worst_amp_rst_order = min(worst_amp_rst_order, rst_f - amp_f)
  let worst_rst_smp_order = min(worst_rst_smp_order, smp_f - rst_f)
  let worst_hld_amp = min(worst_hld_amp, amp_r - hld_f)
  let worst_hld_lat = min(worst_hld_lat, lat_r - hld_f)
  let worst_ext_amp = min(worst_ext_amp, amp_r - ext_f)
  let worst_cm = min(worst_cm, min(cm2_r - cm1_f, cm1_r - cm2_f))
  let min_overlap = min(min_overlap, t_f - t_r)
  let max_overlap = max(max_overlap, t_f - t_r)
  if pass = 0
    let tsx = rst_f - tclk
  else
    let tsy = rst_f - tclk
  end
  let pass = pass + 1
end

* BOOSTER STROBE
* The comparator decides while strobe is high, and the flops take its decision at the ckp
* edge that follows, at CLK rise and fall.
let strobe_width = 1
let strobe_lead = 1
foreach t0 360e-9 385e-9 410e-9 435e-9
  let ts_r = -1
  let ts_f = -1
  let tck = -1
  let tend = $t0 + 10e-9
  meas tran ts_r when v(strobe)=$&half rise=1 from=$t0 to=$&tend
  meas tran ts_f when v(strobe)=$&half fall=1 from=$t0 to=$&tend
  meas tran tck when v(ckp)=$&half cross=1 from=$t0 to=$&tend
  if ts_r < 0
    let missing = missing + 1
  end
  if ts_f < 0
    let missing = missing + 1
  end
  if tck < 0
    let missing = missing + 1
  end
  let strobe_width = min(strobe_width, ts_f - ts_r)
  let strobe_lead = min(strobe_lead, tck - ts_f)
end

* a failed measure makes every figure fail
if missing > 0
  let ns = -1e9
end
echo "measure_failures = $&missing"
let gap_smp_hld_ns = worst_smp_hld * ns
let gap_smp_prc_ns = worst_smp_prc * ns
let gap_smp_hcs_ns = worst_smp_hcs * ns
let hcs_to_hld_min_ns = worst_hcs_hld * ns
let hcs_to_hld_max_ns = max_hcs_hld * ns
let gap_hcs_amp_ns = worst_hcs_amp * ns
let gap_amp_smp_ns = worst_amp_smp * ns
let gap_amp_rst_ns = worst_amp_rst * ns
let gap_prc_smp_ns = worst_prc_smp * ns
let gap_prc_rst_ns = worst_prc_rst * ns
let gap_hld_amp_ns = worst_hld_amp * ns
let gap_hld_lat_ns = worst_hld_lat * ns
let gap_ext_amp_ns = worst_ext_amp * ns
let gap_cm_ns = worst_cm * ns
let gap_min_ns = min(gap_smp_hcs_ns, min(gap_smp_hld_ns, min(gap_amp_smp_ns, min(gap_prc_smp_ns, min(gap_prc_rst_ns, min(gap_hld_amp_ns, gap_cm_ns))))))
let amp_to_prc_fall_ns = worst_amp_prc * ns
let amp_to_rst_fall_ns = worst_amp_rst_order * ns
let rst_to_smp_fall_ns = worst_rst_smp_order * ns
let tail_overlap_min_ns = min_overlap * ns
let tail_overlap_max_ns = max_overlap * ns
let clk_to_sample_x_ns = tsx * ns
let clk_to_sample_y_ns = tsy * ns
let sample_skew_ps = (tsx - tsy) * 1e12
if missing > 0
  let sample_skew_ps = 1e6
end
echo "gap_smp_hld_ns = $&gap_smp_hld_ns"
echo "gap_smp_prc_ns = $&gap_smp_prc_ns"
echo "gap_smp_hcs_ns = $&gap_smp_hcs_ns"
echo "gap_amp_smp_ns = $&gap_amp_smp_ns"
echo "gap_amp_rst_ns = $&gap_amp_rst_ns"
echo "gap_prc_smp_ns = $&gap_prc_smp_ns"
echo "gap_prc_rst_ns = $&gap_prc_rst_ns"
echo "gap_hld_amp_ns = $&gap_hld_amp_ns"
echo "gap_hcs_amp_ns = $&gap_hcs_amp_ns"
echo "gap_hld_lat_ns = $&gap_hld_lat_ns"
echo "gap_ext_amp_ns = $&gap_ext_amp_ns"
echo "gap_cm_ns = $&gap_cm_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "hcs_to_hld_min_ns = $&hcs_to_hld_min_ns"
echo "hcs_to_hld_max_ns = $&hcs_to_hld_max_ns"
echo "amp_to_prc_fall_ns = $&amp_to_prc_fall_ns"
echo "amp_to_rst_fall_ns = $&amp_to_rst_fall_ns"
echo "rst_to_smp_fall_ns = $&rst_to_smp_fall_ns"
echo "tail_overlap_min_ns = $&tail_overlap_min_ns"
echo "tail_overlap_max_ns = $&tail_overlap_max_ns"
echo "clk_to_sample_x_ns = $&clk_to_sample_x_ns"
echo "clk_to_sample_y_ns = $&clk_to_sample_y_ns"
echo "sample_skew_ps = $&sample_skew_ps"
let strobe_width_ns = strobe_width * ns
let strobe_end_to_ckp_ns = strobe_lead * ns
echo "strobe_width_ns = $&strobe_width_ns"
echo "strobe_end_to_ckp_ns = $&strobe_end_to_ckp_ns"

* RESET STATES
* order: rstx rsty smpx smpy hldx hldy hcsx hcsy prcx prcy ampx ampy tx ty ext lat
compose want_pd values 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose want_rs values 1 1 1 1 0 0 0 0 0 0 0 0 0 0 1 0
let state_errors = 0
foreach tcheck 95e-9 105e-9 195e-9 205e-9 485e-9 495e-9
  let k = 0
  let tnow = $tcheck
  foreach sig rstx rsty smpx smpy hldx hldy hcsx hcsy prcx prcy ampx ampy tx ty ext lat
    let lvl = -1
    meas tran lvl find v($sig) at=$tcheck
    if lvl < -0.5
      let state_errors = state_errors + 1
    end
    let high = 0
    if lvl > half
      let high = 1
    end
    let want = want_rs[k]
    if tnow < 150e-9
      let want = want_pd[k]
    end
    if tnow > 470e-9
      let want = want_pd[k]
    end
    if high <> want
      let state_errors = state_errors + 1
      echo "state $sig at $tcheck is $&lvl"
    end
    let k = k + 1
  end
end
meas tran bank_pd find v(bank) at=495n
if bank_pd > half
  let state_errors = state_errors + 1
end
echo "state_errors = $&state_errors"

* clocks in reset and in power-down
let running = 1
foreach sig cm1 cm2 ckp strobe
  let hmax = 0
  let hmin = 2
  meas tran hmax max v($sig) from=130n to=250n
  meas tran hmin min v($sig) from=130n to=250n
  if hmax < half
    let running = 0
  end
  if hmin > half
    let running = 0
  end
end
echo "reset_clocks_running = $&running"
let stopped = 1
foreach sig cm1 cm2 ckp lat
  let pdmax = 2
  meas tran pdmax max v($sig) from=470n to=500n
  if pdmax > half
    let stopped = 0
  end
end
* strobe follows the clock gate, which passes the CLK fall at 485 ns after RUN falls
let pdmax = 2
meas tran pdmax max v(strobe) from=490n to=500n
if pdmax > half
  let stopped = 0
end
echo "pd_clocks_stopped = $&stopped"

* VDDD current in power-down with CLK running, and while converting
let i_pd = 1
let i_run = 1
meas tran i_pd avg i(vddd) from=30n to=100n
meas tran i_run avg i(vddd) from=310n to=410n
let pd_current_ua = -i_pd * 1e6
let run_current_ua = -i_run * 1e6
echo "pd_current_ua = $&pd_current_ua"
echo "run_current_ua = $&run_current_ua"
.endc
.end
