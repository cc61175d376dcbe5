kb_vbcreg loop gain at its lowest and highest pass current, and its start-up
* The reference and the bias come from a kb_opamp instance, whose own regulator is the one
* that starts up from power-down. Two more regulators are broken at their feedback input: one
* carries only its bleed, the other 50 uA more, about three times the switched cascode gates'
* average draw.

* SUPPLY AND OP-AMP
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Vcmi vcmi 0 0.5
Bib 0 ibias I = {20u/300.15}*(temper+273.15)*max(0, tanh((1.0 - v(ibias))/0.05))
* The AC analysis takes the DC value (awake); the transient starts in power-down.
Vpd pd 0 dc 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)
Rsxp sxp vcmi 1k
Rsxn sxn vcmi 1k
Rsyp syp vcmi 1k
Rsyn syn vcmi 1k
Xop sxp sxn syp syn voutp voutn vcm vcmi ibias 0 0 0 pd pd 0 0 vdd 0 kb_opamp

* BROKEN LOOPS
* The inductor closes the loop at DC and the capacitor injects at the feedback gate above it.
Vlow low 0 0
Xlow xop.vbr fblow xop.nbias low vdd 0 outlow kb_vbcreg
Llow outlow fblow 1e9
Clow fblow aclow 1
Valow aclow 0 dc 0 ac 1
Xhigh xop.vbr fbhigh xop.nbias low vdd 0 outhigh kb_vbcreg
Ihigh outhigh 0 50u
Lhigh outhigh fbhigh 1e9
Chigh fbhigh achigh 1
Vahigh achigh 0 dc 0 ac 1
Ccasc_low outlow 0 1.5p
Ccasc_high outhigh 0 1.5p

.option rshunt=1e12
.control
set num_threads=1

* LOOP GAIN
ac dec 40 1k 1g
let tlow = -v(outlow)/v(fblow)
let thigh = -v(outhigh)/v(fbhigh)
let tlow_db = db(tlow)
let thigh_db = db(thigh)
let tlow_ph = 180/pi*ph(tlow)
let thigh_ph = 180/pi*ph(thigh)
meas ac flow when tlow_db=0 fall=1
meas ac fhigh when thigh_db=0 fall=1
meas ac plow find tlow_ph at=flow
meas ac phigh find thigh_ph at=fhigh
meas ac dclow find tlow_db at=1e3
meas ac dchigh find thigh_db at=1e3
let pm_low_deg = 180 + plow
let pm_high_deg = 180 + phigh
let ugf_low_mhz = flow/1e6
let ugf_high_mhz = fhigh/1e6
echo "pm_low_deg = $&pm_low_deg"
echo "pm_high_deg = $&pm_high_deg"
echo "ugf_low_mhz = $&ugf_low_mhz"
echo "ugf_high_mhz = $&ugf_high_mhz"
echo "dc_gain_low_db = $&dclow"
echo "dc_gain_high_db = $&dchigh"

* START-UP FROM POWER-DOWN
* vbc starts at 0 V, as after a long power-down. Settled means within 5 mV of its value
* 1.5 us after pd falls.
tran 0.2n 1.52u 0 1n uic
let vbc = v(xop.vbc)
let n = length(vbc)
let vfinal = vbc[n-1]
let late = 0
let k = 0
while k < n
  if abs(vbc[k] - vfinal) > 5e-3
    let late = time[k]
  end
  let k = k + 1
end
let startup_ns = (late - 20.1e-9)*1e9
let overshoot_mv = (vecmax(vbc) - vfinal)*1e3
echo "startup_ns = $&startup_ns"
echo "overshoot_mv = $&overshoot_mv"
echo "vbc_v = $&vfinal"
.endc
.end
