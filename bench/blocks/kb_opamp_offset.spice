kb_opamp input-referred offset of paths X and Y
* Run with --seed. Both pairs are closed in DC feedback (summing node
* difference = half the output difference), so the pair difference at the
* solution is the offset of the active path. The same instance is solved four
* times, so the mismatch draws are shared between the X and Y figures.

.param vcmi=0.50 vbst={vdd+0.5}

Vdd vdd 0 {vdd}
Xo sxp sxn syp syn voutp voutn vcm vcmi ibias tx ty ext pd park cm1 cm2 vdd 0 kb_opamp
Vcm vcm_s 0 0.6
Rcm vcm_s vcm 10
Vcmi vcmi_s 0 {vcmi}
Rcmi vcmi_s vcmi 10
Bib 0 ibias I = 20u/300.15*(temper+273.15)*max(0, tanh((1.0-v(ibias))/0.05))
Vtx tx 0 {vddd}
Vty ty 0 0
Vext ext 0 {vddd}
Vpd pd 0 0
Vpark park 0 0
Vcm1 cm1 0 {vbst}
Vcm2 cm2 0 0
Vlogic logic 0 {vddd}

* DC FEEDBACK AND CMFB STEADY STATE
Bsxp sxp 0 V = v(vcmi) + 0.25*(v(voutp) - v(voutn))
Bsxn sxn 0 V = v(vcmi) - 0.25*(v(voutp) - v(voutn))
Bsyp syp 0 V = v(vcmi) + 0.25*(v(voutp) - v(voutn))
Bsyn syn 0 V = v(vcmi) - 0.25*(v(voutp) - v(voutn))
Bcms xo.cmsense 0 V = (v(voutp)+v(voutn))/2 - v(vcm) + v(xo.vnom)

.nodeset v(voutp)=0.6 v(voutn)=0.6

.control
set num_threads=1
op
let vos_x_hold = (v(sxp) - v(sxn))*1e3
let high = v(logic)
alter vtx dc = 0
alter vty dc = $&high
op
let vos_y_hold = (v(sxp) - v(sxn))*1e3
alter vext dc = 0
op
let vos_y_amp = (v(sxp) - v(sxn))*1e3
alter vtx dc = $&op1.high
alter vty dc = 0
op
let vos_x_amp = (v(sxp) - v(sxn))*1e3
let diff_hold = op1.vos_x_hold - op2.vos_y_hold
let diff_amp = vos_x_amp - op3.vos_y_amp
echo "vos_x_hold_mv = $&op1.vos_x_hold"
echo "vos_y_hold_mv = $&op2.vos_y_hold"
echo "vos_x_amp_mv = $&vos_x_amp"
echo "vos_y_amp_mv = $&op3.vos_y_amp"
echo "vos_xy_hold_mv = $&diff_hold"
echo "vos_xy_amp_mv = $&diff_amp"
.endc
.end
