kb_comp decision time, kickback and idle current
* Three comparators at +62.5, +312.5 and -312.5 mV share one input pair. Each lat
* period steps the input to a new level; the decision time is taken from lat rise
* to the first rail rise. Power-down starts at 160 ns and its current is taken
* after 1 us, once the tail nodes have charged.

.param per=10n
.param vcm=0.6
.param lsb=0.03125

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* LAT FROM A STDCELL DRIVER
vclk clk 0 pulse(0 {vddd} 2n 100p 100p {per/2-100p} {per})
ven ensrc 0 pwl(0 {vddd} 142n {vddd} 142.1n 0)
xdrv1 latn clk ensrc vddd 0 sg13g2_nand2_1
xdrv2 lat latn vddd 0 sg13g2_inv_4
clat lat 0 20f
vpd pd 0 pwl(0 {vddd} 1n {vddd} 1.1n 0 160n 0 160.1n {vddd})

* INPUT PAIR (op-amp output through 200 ohm into 1 pF)
* levels in mV, one per lat period: 72.5 52.5 63.5 61.5 500 -500 322.5 302.5 313.5 311.5 -302.5 -322.5 -311.5 -313.5
vsig sig 0 pwl(0 0 1n 0
+ 1.5n 0.0725 11n 0.0725 11.5n 0.0525 21n 0.0525 21.5n 0.0635 31n 0.0635 31.5n 0.0615 41n 0.0615
+ 41.5n 0.5 51n 0.5 51.5n -0.5 61n -0.5 61.5n 0.3225 71n 0.3225 71.5n 0.3025 81n 0.3025
+ 81.5n 0.3135 91n 0.3135 91.5n 0.3115 101n 0.3115 101.5n -0.3025 111n -0.3025 111.5n -0.3225 121n -0.3225
+ 121.5n -0.3115 131n -0.3115 131.5n -0.3135 141n -0.3135)
esp srcp 0 value={vcm + v(sig)/2}
esn srcn 0 value={vcm - v(sig)/2}
rsp srcp inp 200
rsn srcn inn 200
cinp inp 0 1p
cinn inn 0 1p

* THRESHOLDS (ladder taps, 1 kohm with 1 pF decoupling)
vt1p t1p 0 {vcm + lsb}
vt1n t1n 0 {vcm - lsb}
vt6p t6p 0 {vcm + 5*lsb}
vt6n t6n 0 {vcm - 5*lsb}
rt1p t1p thp4 1k
rt1n t1n thn4 1k
rt6p t6p thp6 1k
rt6n t6n thn6 1k
ct1p thp4 0 1p
ct1n thn4 0 1p
ct6p thp6 0 1p
ct6n thn6 0 1p

* COMPARATORS (4, 6 and 1)
x4 inp inn thp4 thn4 lat pd op4 on4 q4 vdd 0 kb_comp
x6 inp inn thp6 thn6 lat pd op6 on6 q6 vdd 0 kb_comp
x1 inp inn thn6 thp6 lat pd op1 on1 q1 vdd 0 kb_comp
* decode inputs, SR latch and wire (wire load estimate)
co4 op4 0 15f
cn4 on4 0 15f
co6 op6 0 15f
cn6 on6 0 15f
co1 op1 0 15f
cn1 on1 0 15f

.option method=gear reltol=1e-4
.tran 10p 1.2u 0 0.1n
.save v(vddd) v(lat) v(pd) v(thp6) v(thn6) v(inp) v(inn) v(op4) v(on4) v(op6) v(on6) v(op1) v(on1) v(q4) v(q6) v(q1) i(vdd) v(sig) v(srcp) v(srcn)

.control
run
let half = vecmax(v(vddd)) / 2
let d4 = v(op4) + v(on4)
let d6 = v(op6) + v(on6)
let d1 = v(op1) + v(on1)

* DECISION TIMES
* comparator near its threshold in each period, and the overdrive class
compose near values 4 4 4 4 4 4 6 6 6 6 1 1 1 1
compose drive values 10 10 1 1 500 500 10 10 1 1 10 10 1 1
let t_10mv = 0
let t_1mv = 0
let t_fs = 0
let errors = 0
let k = 0
compose e4 values 1 0 1 0 1 0 1 1 1 1 0 0 0 0
compose e6 values 0 0 0 0 1 0 1 0 1 0 0 0 0 0
compose e1 values 1 1 1 1 1 0 1 1 1 1 1 0 1 0
while k < 14
  let n = k + 1
  let tl = 2n + k * 10n
  let ts = tl + 4.5n
  let td = 1
  let tlat = -1
  let s4 = -1
  let s6 = -1
  let s1 = -1
  let r4 = -1
  if near[k] eq 4
    meas tran td when d4=$&half rise=1 from=$&tl
  end
  if near[k] eq 6
    meas tran td when d6=$&half rise=1 from=$&tl
  end
  if near[k] eq 1
    meas tran td when d1=$&half rise=1 from=$&tl
  end
  meas tran tlat when v(lat)=$&half rise=1 from=$&tl
  let dt = td - tlat
  if drive[k] eq 10
    let t_10mv = max(t_10mv, dt)
  end
  if drive[k] eq 1
    let t_1mv = max(t_1mv, dt)
  end
  if drive[k] eq 500
    let t_fs = max(t_fs, dt)
  end

  meas tran s4 find v(op4) at=$&ts
  meas tran s6 find v(op6) at=$&ts
  meas tran s1 find v(op1) at=$&ts
  meas tran r4 find v(on4) at=$&ts
  if s4 < -0.5 or s6 < -0.5 or s1 < -0.5 or r4 < -0.5
    let errors = errors + 1
  end
  if drive[k] > 1
    if (s4 > half) ne (e4[k] > 0.5)
      let errors = errors + 1
    end
    if (s6 > half) ne (e6[k] > 0.5)
      let errors = errors + 1
    end
    if (s1 > half) ne (e1[k] > 0.5)
      let errors = errors + 1
    end
  end
  if (s4 > half) eq (r4 > half)
    let errors = errors + 1
  end
  let k = k + 1
end
echo "decision_10mv_ns = $&t_10mv"
echo "decision_1mv_ns = $&t_1mv"
echo "decision_fullscale_ns = $&t_fs"
echo "decision_errors = $&errors"

* kickback: input pair error against its source during the 1 mV periods
let kick = (v(inp) - v(inn)) - (v(srcp) - v(srcn))
let kick_max = 1
let kick_min = -1
meas tran kick_max max kick from=22n to=31n
meas tran kick_min min kick from=22n to=31n
let kickback_mv = max(abs(kick_max), abs(kick_min)) * 1000
echo "kickback_mv = $&kickback_mv"
let tkick = (v(thp6) - v(thn6)) - 0.3125
let tkick_max = 1
let tkick_min = -1
meas tran tkick_max max tkick from=62n to=71n
meas tran tkick_min min tkick from=62n to=71n
let threshold_kick_mv = max(abs(tkick_max), abs(tkick_min)) * 1000
echo "threshold_kick_mv = $&threshold_kick_mv"

* idle supply current, lat low and after power-down
let i_reset = -1
let i_pd = -1
let i_active = -1
let q4_pd = 2
let q1_pd = 2
meas tran i_reset avg i(vdd) from=150n to=158n
meas tran i_pd avg i(vdd) from=1.1u to=1.2u
meas tran i_active avg i(vdd) from=12n to=142n
meas tran q4_pd find v(q4) at=175n
meas tran q1_pd find v(q1) at=175n
let idle_reset_na = -i_reset * 1e9 / 3
let idle_pd_na = -i_pd * 1e9 / 3
let active_ua = -i_active * 1e6 / 3
echo "idle_reset_na = $&idle_reset_na"
echo "idle_pd_na = $&idle_pd_na"
echo "active_per_comparator_ua = $&active_ua"
let q_set = 0
if q4_pd > half
  let q_set = q_set + 1
end
if q1_pd > half
  let q_set = q_set + 1
end
echo "q_left_set_in_pd = $&q_set"
.endc
.end
