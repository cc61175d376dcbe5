kb_ladder and six kb_comp thresholds, for the stage model
* Every comparator sees its own input ramp through its nominal threshold, 30 decisions over about
* +-25% of it (+-30 mV for the inner pair), one each lat period of 50 ns as in the stage. Near its
* threshold a comparator's decisions alternate over several mV, because kickback on the ladder taps
* (an estimated 8 ns time constant) leaves a memory, so its threshold is the level below which as
* many decisions fall as the ramp spends periods there:
* the ramp's start plus its span times the share of "below" decisions, read from the average of
* the output latch q. A 5 ns lat period moved the thresholds outwards by 3 to 11 mV at tt through
* that memory. The first decision of each ramp must be "below" and the last "above", or ramp_misses
* counts it. All six sit on one ladder as in the stage, so their kickback on the taps is included.
* The thresholds move with the signal common mode (at ss_hot, +19 mV moved comparator 5 from 187 to
* 160 mV and comparator 6 below 268 mV), so the model bench sets vcm to the op-amp's output common
* mode from its loop deck.

.param vcm=0.6
.param tramp=1500n

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* LAT FROM A STDCELL DRIVER (50 ns period)
vclk clk 0 pulse(0 {vddd} 2n 100p 100p 24.9n 50n)
xdrv1 clkb clk vddd 0 sg13g2_inv_1
xdrv2 lat clkb vddd 0 sg13g2_inv_4
clat lat 0 20f
vpd pd 0 0

* LADDER
vrlp vrlps 0 0.85
vrln vrlns 0 0.35
rrlp vrlps vrlp 10
rrln vrlns vrln 10
xladder vrlp vrln pd t3 t5 t7 t9 t11 t13 vdd 0 kb_ladder

* RAMPS THROUGH 200 OHM AND 1 PF
.subckt ramp inp inn th=0 span=0.03
vr r 0 pwl(0 {th-span} 2n {th-span} {2n+tramp} {th+span})
ep sp 0 value={vcm + v(r)/2}
en sn 0 value={vcm - v(r)/2}
rp sp inp 200
rn sn inn 200
cp inp 0 1p
cn inn 0 1p
.ends
xr1 i1p i1n ramp th=-0.3125 span=0.08
xr2 i2p i2n ramp th=-0.1875 span=0.045
xr3 i3p i3n ramp th=-0.0625 span=0.03
xr4 i4p i4n ramp th=0.0625 span=0.03
xr5 i5p i5n ramp th=0.1875 span=0.045
xr6 i6p i6n ramp th=0.3125 span=0.08

* COMPARATORS, CONNECTED AS IN THE STAGE
x1 i1p i1n t3 t13 lat pd op1 on1 q1 vdd 0 kb_comp
x2 i2p i2n t5 t11 lat pd op2 on2 q2 vdd 0 kb_comp
x3 i3p i3n t7 t9 lat pd op3 on3 q3 vdd 0 kb_comp
x4 i4p i4n t9 t7 lat pd op4 on4 q4 vdd 0 kb_comp
x5 i5p i5n t11 t5 lat pd op5 on5 q5 vdd 0 kb_comp
x6 i6p i6n t13 t3 lat pd op6 on6 q6 vdd 0 kb_comp
co1 op1 0 15f
cn1 on1 0 15f
co2 op2 0 15f
cn2 on2 0 15f
co3 op3 0 15f
cn3 on3 0 15f
co4 op4 0 15f
cn4 on4 0 15f
co5 op5 0 15f
cn5 on5 0 15f
co6 op6 0 15f
cn6 on6 0 15f

* The ladder taps start from their operating point, so no settling time is needed. Without
* reltol=1e-4 the run stopped at ff_hot with 'timestep too small' on the lat driver.
.option method=gear reltol=1e-4
.tran 20p 1550n 0 0.5n

.control
set num_threads=1
save v(vddd) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(xr1.r) v(xr2.r) v(xr3.r) v(xr4.r) v(xr5.r) v(xr6.r)
+ v(t3) v(t5) v(t7) v(t9) v(t11) v(t13)
run
let misses = 0
let vddd = vecmax(v(vddd))
meas tran above1 avg v(q1) from=5n to=1550n
meas tran first1 find v(q1) at=30n
meas tran last1 find v(q1) at=1549n
let misses = misses + (first1 gt vddd/2) + (last1 lt vddd/2)
let th1 = (-0.3125 - 0.08 + (1 - above1/vddd)*0.16)*1000
echo "threshold1_mv = $&th1"
meas tran above2 avg v(q2) from=5n to=1550n
meas tran first2 find v(q2) at=30n
meas tran last2 find v(q2) at=1549n
let misses = misses + (first2 gt vddd/2) + (last2 lt vddd/2)
let th2 = (-0.1875 - 0.045 + (1 - above2/vddd)*0.09)*1000
echo "threshold2_mv = $&th2"
meas tran above3 avg v(q3) from=5n to=1550n
meas tran first3 find v(q3) at=30n
meas tran last3 find v(q3) at=1549n
let misses = misses + (first3 gt vddd/2) + (last3 lt vddd/2)
let th3 = (-0.0625 - 0.03 + (1 - above3/vddd)*0.06)*1000
echo "threshold3_mv = $&th3"
meas tran above4 avg v(q4) from=5n to=1550n
meas tran first4 find v(q4) at=30n
meas tran last4 find v(q4) at=1549n
let misses = misses + (first4 gt vddd/2) + (last4 lt vddd/2)
let th4 = (0.0625 - 0.03 + (1 - above4/vddd)*0.06)*1000
echo "threshold4_mv = $&th4"
meas tran above5 avg v(q5) from=5n to=1550n
meas tran first5 find v(q5) at=30n
meas tran last5 find v(q5) at=1549n
let misses = misses + (first5 gt vddd/2) + (last5 lt vddd/2)
let th5 = (0.1875 - 0.045 + (1 - above5/vddd)*0.09)*1000
echo "threshold5_mv = $&th5"
meas tran above6 avg v(q6) from=5n to=1550n
meas tran first6 find v(q6) at=30n
meas tran last6 find v(q6) at=1549n
let misses = misses + (first6 gt vddd/2) + (last6 lt vddd/2)
let th6 = (0.3125 - 0.08 + (1 - above6/vddd)*0.16)*1000
echo "threshold6_mv = $&th6"
echo "ramp_misses = $&misses"
meas tran v_t3 avg v(t3) from=10n to=1500n
meas tran v_t5 avg v(t5) from=10n to=1500n
meas tran v_t7 avg v(t7) from=10n to=1500n
meas tran v_t9 avg v(t9) from=10n to=1500n
meas tran v_t11 avg v(t11) from=10n to=1500n
meas tran v_t13 avg v(t13) from=10n to=1500n
let lad1 = (v_t3 - v_t13)*1000
echo "ladder1_mv = $&lad1"
let lad2 = (v_t5 - v_t11)*1000
echo "ladder2_mv = $&lad2"
let lad3 = (v_t7 - v_t9)*1000
echo "ladder3_mv = $&lad3"
let lad4 = (v_t9 - v_t7)*1000
echo "ladder4_mv = $&lad4"
let lad5 = (v_t11 - v_t5)*1000
echo "ladder5_mv = $&lad5"
let lad6 = (v_t13 - v_t3)*1000
echo "ladder6_mv = $&lad6"
.endc
.end
