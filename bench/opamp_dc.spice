kb_opamp DC gain over the output swing, in hold and in amplify
* The summing nodes are driven from the output difference through a gain of 1/4 and a
* target vt, so each point is a closed-loop operating point with the output near vt. A0 at
* each point is the small-signal ratio of output to input difference at 1 Hz.
.param vcmi=0.50

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Vcmi vcmi 0 {vcmi}
Vt vt 0 dc 0 ac 1
Vhi hi 0 {vddd}

* HOLD INSTANCE
* Path X with the extra path on, path Y idle.
Xh hsxp hsxn hsyp hsyn hvoutp hvoutn vcm vcmi hibias hi 0 hi 0 0 0 hi vdd 0 kb_opamp
Bhib 0 hibias I = {20u/300.15}*(temper+273.15)*max(0, tanh((1.0 - v(hibias))/0.05))
Bhe he 0 V = 0.25*(v(hvoutp) - v(hvoutn) - v(vt))
Bhsp hsxp 0 V = v(vcmi) + v(he)/2
Bhsn hsxn 0 V = v(vcmi) - v(he)/2
Rhyp hsyp vcmi 1k
Rhyn hsyn vcmi 1k
Bhcm xh.cmsense 0 V = (v(hvoutp) + v(hvoutn))/2 - v(vcm) + v(xh.vnom)

* AMPLIFY INSTANCE
* Path X with the whole tail, path Y idle.
Xa asxp asxn asyp asyn avoutp avoutn vcm vcmi aibias hi 0 0 0 0 0 hi vdd 0 kb_opamp
Baib 0 aibias I = {20u/300.15}*(temper+273.15)*max(0, tanh((1.0 - v(aibias))/0.05))
Bae ae 0 V = 0.25*(v(avoutp) - v(avoutn) - v(vt))
Basp asxp 0 V = v(vcmi) + v(ae)/2
Basn asxn 0 V = v(vcmi) - v(ae)/2
Rayp asyp vcmi 1k
Rayn asyn vcmi 1k
Bacm xa.cmsense 0 V = (v(avoutp) + v(avoutn))/2 - v(vcm) + v(xa.vnom)

.option rshunt=1e12
.nodeset v(hvoutp)=0.6 v(hvoutn)=0.6 v(avoutp)=0.6 v(avoutn)=0.6 v(xh.cmsense)=0.6 v(xa.cmsense)=0.6
.control
set num_threads=1

* GAIN OVER THE SWING
* Points run outward from zero, so each operating point starts near the last.
foreach target 0 0.1 0.2 0.3 0.4 0.45 0.5 0 -0.1 -0.2 -0.3 -0.4 -0.45 -0.5
  alter vt dc = $target
  ac lin 1 1 1
  let gh = abs(v(hvoutp) - v(hvoutn))/abs(v(he))
  let ga = abs(v(avoutp) - v(avoutn))/abs(v(ae))
end
let hmin = 1e12
let amin = 1e12
foreach plot ac1 ac2 ac3 ac4 ac5 ac6 ac7 ac8 ac9 ac10 ac11 ac12 ac13 ac14
  let hmin = min(hmin, {$plot}.gh)
  let amin = min(amin, {$plot}.ga)
end
let a0_hold_db = 20*log10(hmin)
let a0_amp_db = 20*log10(amin)
let a0_min_db = min(a0_hold_db, a0_amp_db)
echo "a0_hold_db = $&a0_hold_db"
echo "a0_amp_db = $&a0_amp_db"
echo "a0_min_db = $&a0_min_db"

* HEADROOM AT ZERO OUTPUT
op
let pair_vds_hold_mv = (v(xh.dxp) - v(xh.srcx))*1e3
let pair_vds_amp_mv = (v(xa.dxp) - v(xa.srcx))*1e3
let cascode_vds_amp_mv = (v(xa.o1n) - v(xa.dxp))*1e3
let tail_vds_amp_mv = v(xa.srcx)*1e3
let extra_tail_vds_hold_mv = v(xh.srce)*1e3
let vbc_v = v(xa.vbc)
echo "pair_vds_hold_mv = $&pair_vds_hold_mv"
echo "pair_vds_amp_mv = $&pair_vds_amp_mv"
echo "cascode_vds_amp_mv = $&cascode_vds_amp_mv"
echo "tail_vds_amp_mv = $&tail_vds_amp_mv"
echo "extra_tail_vds_hold_mv = $&extra_tail_vds_hold_mv"
echo "vbc_v = $&vbc_v"
.endc
.end
