kb_opamp operating point, supply current and power-down current
* Xa runs in amplify with its feedback network; Xp sits in power-down with
* park asserted. Headroom of the stacked devices is printed for path X.

.param vcmi=0.50 vbst={vdd+0.5}

* AMPLIFYING INSTANCE
Vdda vdda 0 {vdd}
Xa asxp asxn asyp asyn avoutp avoutn avcm avcmi aibias atx aty aext apd apark acm1 acm2 vdda 0 kb_opamp
Vacm avcm_s 0 0.6
Racm avcm_s avcm 10
Vacmi avcmi_s 0 {vcmi}
Racmi avcmi_s avcmi 10
Vaib aib_m aibias 0
Baib 0 aib_m I = 20u/300.15*(temper+273.15)*max(0, tanh((1.0-v(aibias))/0.05))
Vatx atx 0 {vddd}
Vaty aty 0 0
Vaext aext 0 0
Vapd apd 0 0
Vapark apark 0 0
Vacm1 acm1 0 0
Vacm2 acm2 0 {vbst}

XCAF1P asxp anp cap_cmim w=50e-6 l=50e-6 m=1
XCAF2P asxp avcm cap_cmim w=50e-6 l=50e-6 m=1
XCAF3P asxp avcm cap_cmim w=50e-6 l=50e-6 m=1
XCAF4P asxp avcm cap_cmim w=50e-6 l=50e-6 m=1
XCAF1N asxn ann cap_cmim w=50e-6 l=50e-6 m=1
XCAF2N asxn avcm cap_cmim w=50e-6 l=50e-6 m=1
XCAF3N asxn avcm cap_cmim w=50e-6 l=50e-6 m=1
XCAF4N asxn avcm cap_cmim w=50e-6 l=50e-6 m=1
XRAP avoutp anp 0 rppd w=10e-6 l=1.27e-6 m=1 b=0
XRAN avoutn ann 0 rppd w=10e-6 l=1.27e-6 m=1 b=0
XRAYP asyp avcmi 0 rppd w=1e-6 l=0.7e-6 m=1 b=0
XRAYN asyn avcmi 0 rppd w=1e-6 l=0.7e-6 m=1 b=0

* DC closure of the floating summing nodes and of cmsense, as in the loop bench
Lasp asxp adcp 1e9
Lasn asxn adcn 1e9
Badcp adcp 0 V = v(avcmi) + 0.25*(v(avoutp) - v(avoutn))
Badcn adcn 0 V = v(avcmi) - 0.25*(v(avoutp) - v(avoutn))
Lasrv xa.cmsense asrv 1e9
Basrv asrv 0 V = (v(avoutp)+v(avoutn))/2 - v(avcm) + v(xa.vnom)

* POWER-DOWN INSTANCE
Vddp vddp 0 {vdd}
Xp psxp psxn psyp psyn pvoutp pvoutn pvcm pvcmi pibias 0 0 0 ppd ppark 0 0 vddp 0 kb_opamp
Vpcm pvcm 0 0.6
Vpcmi pvcmi 0 {vcmi}
Vpib pib_m pibias 0
Bpib 0 pib_m I = 20u/300.15*(temper+273.15)*max(0, tanh((1.0-v(pibias))/0.05))
Vppd ppd 0 {vddd}
Vppark ppark 0 {vddd}
XRPXP psxp pvcmi 0 rppd w=1e-6 l=0.7e-6 m=1 b=0
XRPXN psxn pvcmi 0 rppd w=1e-6 l=0.7e-6 m=1 b=0
XRPYP psyp pvcmi 0 rppd w=1e-6 l=0.7e-6 m=1 b=0
XRPYN psyn pvcmi 0 rppd w=1e-6 l=0.7e-6 m=1 b=0

.nodeset v(avoutp)=0.6 v(avoutn)=0.6 v(asxp)={vcmi} v(asxn)={vcmi}

.control
set num_threads=1
op
let idd = -i(vdda)
let idd_ma = idd*1e3
let power_mw = idd*v(vdda)*1e3
let ibias_ua = i(vaib)*1e6
let pd_ua = (-i(vddp) + i(vpib))*1e6
let pd_vcm_ua = -i(vpcm)*1e6
let vds_pair_mv = @n.xa.xmxp1.nsg13_lv_nmos[vds]*1e3
let vds_cascode_mv = @n.xa.xmcxp.nsg13_lv_nmos[vds]*1e3
let vds_tail_mv = (@n.xa.xmta.nsg13_lv_nmos[vds] + @n.xa.xmsx.nsg13_lv_nmos[vds])*1e3
let vsd_load_mv = @n.xa.xmplp.nsg13_lv_pmos[vds]*1e3
let vsd_pcascode_mv = @n.xa.xmpcp.nsg13_lv_pmos[vds]*1e3
let i_tail_ua = (@n.xa.xmta.nsg13_lv_nmos[ids] + @n.xa.xmtb.nsg13_lv_nmos[ids])*1e6
let i_second_ua = @n.xa.xm2p.nsg13_lv_pmos[ids]*1e6
let gm2_ms = @n.xa.xm2p.nsg13_lv_pmos[gm]*1e3
let vout_cm_mv = (v(avoutp) + v(avoutn))*500
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
echo "ibias_ua = $&ibias_ua"
echo "pd_current_ua = $&pd_ua"
echo "pd_vcm_pin_ua = $&pd_vcm_ua"
echo "i_tail_ua = $&i_tail_ua"
echo "i_second_stage_ua = $&i_second_ua"
echo "gm2_ms = $&gm2_ms"
echo "vds_pair_mv = $&vds_pair_mv"
echo "vds_cascode_mv = $&vds_cascode_mv"
echo "vds_tail_switch_mv = $&vds_tail_mv"
echo "vsd_load_mv = $&vsd_load_mv"
echo "vsd_pcascode_mv = $&vsd_pcascode_mv"
echo "vout_cm_mv = $&vout_cm_mv"
.endc
.end
