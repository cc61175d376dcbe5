kb_bootsw on-resistance and tracking
.param vbst_level={1.4*vdd}
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm 0 0.6
Vcmi vcmi 0 0.5
Vbst vbst 0 {vbst_level}

* ON-RESISTANCE, ONE LEVEL PER 100 NS
* vout is held 10 mV above vin, so the closed switch carries 10 mV / R_on.
Vlev lev 0 PWL(0 0.35 99n 0.35 100n 0.45 199n 0.45 200n 0.55 299n 0.55 300n 0.65 399n 0.65 400n 0.75 499n 0.75 500n 0.85)
Vtest vtest lev 10m
Vsmpr smpr 0 PULSE(0 {vddd} 50n 0.1n 0.1n 49.8n 100n)
Xr lev vtest smpr vdd 0 kb_bootsw

* TRACKING, BANKS X AND Y ON ONE 50 OHM SOURCE
Vsrc src 0 SIN(0.6 0.25 2meg)
Rsrc src vin 50
Vsmpx smpx 0 PULSE(0 {vddd} 50.5n 0.1n 0.1n 48n 100n)
Vsmpy smpy 0 PULSE(0 {vddd} 0.5n 0.1n 0.1n 48n 100n)
Xx vin bx smpx vdd 0 kb_bootsw
Xy vin by smpy vdd 0 kb_bootsw

* CS of each bank: four units to the summing node, reset to VCMI through the reset switch
XCx1 tx bx cap_cmim w=50e-6 l=50e-6
XCx2 tx bx cap_cmim w=50e-6 l=50e-6
XCx3 tx bx cap_cmim w=50e-6 l=50e-6
XCx4 tx bx cap_cmim w=50e-6 l=50e-6
XCy1 ty by cap_cmim w=50e-6 l=50e-6
XCy2 ty by cap_cmim w=50e-6 l=50e-6
XCy3 ty by cap_cmim w=50e-6 l=50e-6
XCy4 ty by cap_cmim w=50e-6 l=50e-6
Rrx tx vcmi 170
Rry ty vcmi 170
Cwx bx 0 100f
Cwy by 0 100f

* hold switch of each bank to VCM while the other bank samples
Vhx hx 0 PULSE(0 {vbst_level} 0.9n 0.1n 0.1n 24n 100n)
Vhy hy 0 PULSE(0 {vbst_level} 50.9n 0.1n 0.1n 24n 100n)
XMhx bx hx vcm 0 sg13_lv_nmos w=40u l=0.13u ng=8
XMhy by hy vcm 0 sg13_lv_nmos w=40u l=0.13u ng=8

* OPEN SWITCH FOR LEAKAGE
Vddoff vddoff 0 {vdd}
Xoff vin boff 0 vddoff 0 kb_bootsw
Coff boff 0 15p

.control
save i(vtest) i(vddoff) v(smpx) v(vddd) v(src) v(bx) v(by) v(xx.gate) v(xx.ctop) v(xx.cbot) v(vin)
tran 20p 1.2u

* R_on at each level, end of each closed window
let k = 0
foreach lev 0v35 0v45 0v55 0v65 0v75 0v85
  let t = k*100e-9 + 99e-9
  meas tran itest find i(vtest) at=$&t
  let r = 0.01/abs(itest)
  echo "ron_$lev = $&r"
  let k = k + 1
end

* tracking error at the end of each window, over the last microsecond
let errs = vector(10)
let slopes = vector(10)
let k = 0
while k < 10
  let t = 248.5e-9 + k*50e-9
  if k % 2 = 0
    meas tran vs find v(by) at=$&t
  else
    meas tran vs find v(bx) at=$&t
  end
  meas tran vsrc find v(src) at=$&t
  let errs[k] = vs - vsrc
  let slopes[k] = 2*pi*2e6*0.25*cos(2*pi*2e6*t)
  let k = k + 1
end
let emax = 1000*maximum(abs(errs))
let sm = mean(slopes)
let em = mean(errs)
let lag = mean((slopes - sm)*(errs - em))/mean((slopes - sm)*(slopes - sm))
let resid = errs - em - lag*(slopes - sm)
let rmax = 1000*maximum(abs(resid))
let lagns = -1e9*lag
let emean = 1000*em
echo "track_err_max_mv = $&emax"
echo "track_lag_ns = $&lagns"
echo "track_offset_mv = $&emean"
echo "track_resid_max_mv = $&rmax"

* gate overdrive and boost level while closed
meas tran vg find v(xx.gate) at=190n
meas tran vb find v(xx.cbot) at=190n
let vgs = vg - vb
echo "gate_minus_cbot_v = $&vgs"

* turn-off: smp at half VDDD to the switch gate at 0.5 V
let vhalf = 0.5*v(vddd)[0]
meas tran tsmp when v(smpx)=$&vhalf fall=3
meas tran tgate when v(xx.gate)=0.5 fall=3
let toff = 1e12*(tgate - tsmp)
echo "turn_off_ps = $&toff"

* supply current of the open switch
meas tran ioff avg i(vddoff) from=1.1u to=1.2u
let ioffna = -1e9*ioff
echo "idd_open_na = $&ioffna"
.endc
.end
