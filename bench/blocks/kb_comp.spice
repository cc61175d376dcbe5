kb_comp decision time, kickback and idle current
* Three comparators at +62.5, +312.5 and -312.5 mV share one input pair. Each lat
* period steps the input to a new level; the decision time is taken from lat rise
* to the first rail rise.

.param per=10n
.param vcm=0.6
.param lsb=0.03125

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* LAT FROM A STDCELL DRIVER
vclk clk 0 pulse(0 {vddd} 2n 100p 100p {per/2-100p} {per})
xdrv1 clkb clk vddd 0 sg13g2_inv_1
xdrv2 lat clkb vddd 0 sg13g2_inv_4
clat lat 0 20f
vpd pd 0 pwl(0 {vddd} 1n {vddd} 1.1n 0)

* INPUT PAIR (op-amp output through 200 ohm into 1 pF)
* levels in mV, one per lat period: 67.5 57.5 63.5 61.5 500 -500 317.5 307.5 313.5 311.5 -307.5 -317.5 -311.5 -313.5
vsig sig 0 pwl(0 0 1n 0
+ 1.5n 0.0675 11n 0.0675 11.5n 0.0575 21n 0.0575 21.5n 0.0635 31n 0.0635 31.5n 0.0615 41n 0.0615
+ 41.5n 0.5 51n 0.5 51.5n -0.5 61n -0.5 61.5n 0.3175 71n 0.3175 71.5n 0.3075 81n 0.3075
+ 81.5n 0.3135 91n 0.3135 91.5n 0.3115 101n 0.3115 101.5n -0.3075 111n -0.3075 111.5n -0.3175 121n -0.3175
+ 121.5n -0.3115 131n -0.3115 131.5n -0.3135 141n -0.3135)
esp srcp 0 value={vcm + v(sig)/2}
esn srcn 0 value={vcm - v(sig)/2}
rsp srcp inp 200
rsn srcn inn 200
cinp inp 0 1p
cinn inn 0 1p

* THRESHOLDS (ladder taps, about 2 kohm with 0.5 pF decoupling)
vt1p t1p 0 {vcm + lsb}
vt1n t1n 0 {vcm - lsb}
vt6p t6p 0 {vcm + 5*lsb}
vt6n t6n 0 {vcm - 5*lsb}
rt1p t1p thp4 2k
rt1n t1n thn4 2k
rt6p t6p thp6 2k
rt6n t6n thn6 2k
ct1p thp4 0 0.5p
ct1n thn4 0 0.5p
ct6p thp6 0 0.5p
ct6n thn6 0 0.5p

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
.tran 5p 150n
.save v(vddd) v(lat) v(inp) v(inn) v(op4) v(on4) v(op6) v(on6) v(op1) v(on1) v(q4) v(q6) v(q1) i(vdd) v(sig) v(srcp) v(srcn)

.control
run
let half = v(vddd)[0] / 2
let d4 = v(op4) + v(on4)
let d6 = v(op6) + v(on6)
let d1 = v(op1) + v(on1)

* DECISION TIMES
* comparator near its threshold in each period, and the overdrive class
compose near values 4 4 4 4 4 4 6 6 6 6 1 1 1 1
compose drive values 5 5 1 1 500 500 5 5 1 1 5 5 1 1
let t_5mv = 0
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
  if drive[k] eq 5
    let t_5mv = max(t_5mv, dt)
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
  echo "dbg $&k $&dt $&s4 $&r4 $&s6 $&s1"
  if (s4 > half) ne (e4[k] > 0.5)
    let errors = errors + 1
  end
  if (s6 > half) ne (e6[k] > 0.5)
    let errors = errors + 1
  end
  if (s1 > half) ne (e1[k] > 0.5)
    let errors = errors + 1
  end
  if (s4 > half) eq (r4 > half)
    let errors = errors + 1
  end
  let k = k + 1
end
echo "decision_5mv_ns = $&t_5mv"
echo "decision_1mv_ns = $&t_1mv"
echo "decision_fullscale_ns = $&t_fs"
echo "decision_errors = $&errors"

* kickback: input pair error against its source during the 1 mV periods
let kick = (v(inp) - v(inn)) - (v(srcp) - v(srcn))
meas tran kick_max max kick from=22n to=42n
meas tran kick_min min kick from=22n to=42n

* idle supply current, lat low and after power-down
meas tran i_reset avg i(vdd) from=138n to=141n
meas tran i_pd avg i(vdd) from=1.2n to=1.9n
meas tran i_avg avg i(vdd) from=12n to=142n
.endc
.end
