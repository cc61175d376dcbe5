kb_comp input-referred offset
* Each comparator sees its input ramp slowly through its own threshold, 1 mV per
* lat period, and the offset is the ramp level at its first "above" decision.
* Run with --seed N for the kit's mismatch draw. The slowest decision of each
* comparator is the one nearest its trip point, within 0.5 mV of it.

.param vcm=0.6
.param th4=0.0625
.param th6=0.3125
.param span=0.04
.param tramp=400n

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* LAT FROM A STDCELL DRIVER (5 ns period)
vclk clk 0 pulse(0 {vddd} 2n 100p 100p 2.4n 5n)
xdrv1 clkb clk vddd 0 sg13g2_inv_1
xdrv2 lat clkb vddd 0 sg13g2_inv_4
clat lat 0 20f
vpd pd 0 0

* THRESHOLDS
vtp1 tp1 0 {vcm + th4/2}
vtn1 tn1 0 {vcm - th4/2}
vtp5 tp5 0 {vcm + th6/2}
vtn5 tn5 0 {vcm - th6/2}

* RAMPS THROUGH 200 OHM (comparators 4, 6 and 1)
vr4 r4 0 pwl(0 {th4-span} 2n {th4-span} {2n+tramp} {th4+span})
vr6 r6 0 pwl(0 {th6-span} 2n {th6-span} {2n+tramp} {th6+span})
vr1 r1 0 pwl(0 {-th6-span} 2n {-th6-span} {2n+tramp} {-th6+span})
e4p s4p 0 value={vcm + v(r4)/2}
e4n s4n 0 value={vcm - v(r4)/2}
e6p s6p 0 value={vcm + v(r6)/2}
e6n s6n 0 value={vcm - v(r6)/2}
e1p s1p 0 value={vcm + v(r1)/2}
e1n s1n 0 value={vcm - v(r1)/2}
r4p s4p i4p 200
r4n s4n i4n 200
r6p s6p i6p 200
r6n s6n i6n 200
r1p s1p i1p 200
r1n s1n i1n 200
c4p i4p 0 1p
c4n i4n 0 1p
c6p i6p 0 1p
c6n i6n 0 1p
c1p i1p 0 1p
c1n i1n 0 1p

x4 i4p i4n tp1 tn1 lat pd op4 on4 q4 vdd 0 kb_comp
x6 i6p i6n tp5 tn5 lat pd op6 on6 q6 vdd 0 kb_comp
x1 i1p i1n tn5 tp5 lat pd op1 on1 q1 vdd 0 kb_comp
co4 op4 0 15f
cn4 on4 0 15f
co6 op6 0 15f
cn6 on6 0 15f
co1 op1 0 15f
cn1 on1 0 15f

.option method=gear reltol=1e-4
.tran 20p 405n 0 0.1n
.save v(vddd) v(lat) v(op4) v(op6) v(op1) v(on4) v(on6) v(on1) v(r4) v(r6) v(r1)

.control
run
let half = vecmax(v(vddd)) / 2
let v4 = 1
let v6 = 1
let v1 = 1
meas tran t4 when v(op4)=$&half rise=1 from=10n
meas tran t6 when v(op6)=$&half rise=1 from=10n
meas tran t1 when v(op1)=$&half rise=1 from=10n
meas tran v4 find v(r4) at=$&t4
meas tran v6 find v(r6) at=$&t6
meas tran v1 find v(r1) at=$&t1
let offset4 = (v4 - 0.0625) * 1000
let offset6 = (v6 - 0.3125) * 1000
let offset1 = (v1 + 0.3125) * 1000
echo "offset4_mv = $&offset4"
echo "offset6_mv = $&offset6"
echo "offset1_mv = $&offset1"

* SLOWEST DECISION
let d4 = v(op4) + v(on4)
let d6 = v(op6) + v(on6)
let d1 = v(op1) + v(on1)
let slowest = 0
let k = 2
while k < 80
  let tl = 2n + k * 5n
  let tlat = -1
  let ta = 1
  let tb = 1
  let tc = 1
  meas tran tlat when v(lat)=$&half rise=1 from=$&tl
  meas tran ta when d4=$&half rise=1 from=$&tl
  meas tran tb when d6=$&half rise=1 from=$&tl
  meas tran tc when d1=$&half rise=1 from=$&tl
  let slowest = max(slowest, max(ta, max(tb, tc)) - tlat)
  let k = k + 1
end
let decision_near_trip_ns = slowest * 1e9
echo "decision_near_trip_ns = $&decision_near_trip_ns"
.endc
.end
