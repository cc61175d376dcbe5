kb_opamp input-referred noise in hold

.param vcmi=0.50 vbst={vdd+0.5}
.options sparse

Vdd vdd 0 {vdd}

* HOLD INSTANCE
Xh hsxp hsxn hsyp hsyn hvoutp hvoutn hvcm hvcmi hibias htx hty hext hpd hpark hcm1 hcm2 vdd 0 kb_opamp
Vhcm hvcm_s 0 0.6
Rhcm hvcm_s hvcm 10
Vhcmi hvcmi_s 0 {vcmi}
Rhcmi hvcmi_s hvcmi 10
Bhib 0 hibias I = 20u/300.15*(temper+273.15)*max(0, tanh((1.0-v(hibias))/0.05))
Vhtx htx 0 {vddd}
Vhty hty 0 0
Vhext hext 0 {vddd}
Vhpd hpd 0 0
Vhpark hpark 0 0
Vhcm1 hcm1 0 {vbst}
Vhcm2 hcm2 0 0


* hold network, p side: CF on the output, CS on VCM, rppd for 40 ohm array paths
XCHF1P hsxp hcfp cap_cmim w=50e-6 l=50e-6 m=1
XCHF2P hsxp hcfp cap_cmim w=50e-6 l=50e-6 m=1
XCHF3P hsxp hcfp cap_cmim w=50e-6 l=50e-6 m=1
XCHF4P hsxp hcfp cap_cmim w=50e-6 l=50e-6 m=1
XRHFP hcfp hvoutp 0 rppd w=10e-6 l=1.27e-6 m=1 b=0
XCHS1P hsxp hcsp cap_cmim w=50e-6 l=50e-6 m=1
XCHS2P hsxp hcsp cap_cmim w=50e-6 l=50e-6 m=1
XCHS3P hsxp hcsp cap_cmim w=50e-6 l=50e-6 m=1
XCHS4P hsxp hcsp cap_cmim w=50e-6 l=50e-6 m=1
XRHSP hcsp hinp 0 rppd w=10e-6 l=1.27e-6 m=1 b=0
Chwsp hsxp 0 0.1p
Chwop hvoutp 0 0.2p
Lhsp hsxp hdcp 1e9

* hold network, n side
XCHF1N hsxn hcfn cap_cmim w=50e-6 l=50e-6 m=1
XCHF2N hsxn hcfn cap_cmim w=50e-6 l=50e-6 m=1
XCHF3N hsxn hcfn cap_cmim w=50e-6 l=50e-6 m=1
XCHF4N hsxn hcfn cap_cmim w=50e-6 l=50e-6 m=1
XRHFN hcfn hvoutn 0 rppd w=10e-6 l=1.27e-6 m=1 b=0
XCHS1N hsxn hcsn cap_cmim w=50e-6 l=50e-6 m=1
XCHS2N hsxn hcsn cap_cmim w=50e-6 l=50e-6 m=1
XCHS3N hsxn hcsn cap_cmim w=50e-6 l=50e-6 m=1
XCHS4N hsxn hcsn cap_cmim w=50e-6 l=50e-6 m=1
XRHSN hcsn hinn 0 rppd w=10e-6 l=1.27e-6 m=1 b=0
Chwsn hsxn 0 0.1p
Chwon hvoutn 0 0.2p
Lhsn hsxn hdcn 1e9

* next stage and comparators on the hold output
XMHNP hvoutp hvbst hnsp 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCHNP hnsp 0 cap_cmim w=25.82e-6 l=25.82e-6 m=1
Chcp hvoutp 0 0.1p
XMHNN hvoutn hvbst hnsn 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCHNN hnsn 0 cap_cmim w=25.82e-6 l=25.82e-6 m=1
Chcn hvoutn 0 0.1p
Vhbst hvbst 0 {vbst}

* bank Y samples: its summing nodes sit at VCMI through the reset switch
XRHYP hsyp hvcmi 0 rppd w=1e-6 l=0.7e-6 m=1 b=0
XCHYP hsyp hvcm cap_cmim w=141e-6 l=141e-6 m=1
XRHYN hsyn hvcmi 0 rppd w=1e-6 l=0.7e-6 m=1 b=0
XCHYN hsyn hvcm cap_cmim w=141e-6 l=141e-6 m=1

* DIFFERENTIAL INPUT ON THE CS BOTTOM PLATES
Vdm dm 0 dc 0 ac 1
Einp hinp hvcm dm 0 0.5
Einn hinn hvcm dm 0 -0.5

* DC closure of the floating summing nodes and of cmsense, as in the loop bench
Bhdcp hdcp 0 V = v(hvcmi) + 0.25*(v(hvoutp) - v(hvoutn))
Bhdcn hdcn 0 V = v(hvcmi) - 0.25*(v(hvoutp) - v(hvoutn))
Lhsrv xh.cmsense hsrv 1e9
Bhsrv hsrv 0 V = (v(hvoutp)+v(hvoutn))/2 - v(hvcm) + v(xh.vnom)

.nodeset v(hvoutp)=0.6 v(hvoutn)=0.6 v(hsxp)={vcmi} v(hsxn)={vcmi}

.control
set num_threads=1
ac lin 1 10k 10k
let gain = mag((v(hvoutp) - v(hvoutn))/v(dm))
* Output noise over the band that settles in a hold phase, divided by the
* low-frequency hold gain. kT/C of sampling is not part of this figure.
noise v(hvoutp,hvoutn) vdm dec 20 10k 10g
setplot noise2
let noise_uv_rms = onoise_total/ac1.gain*1e6
echo "noise_uv_rms = $&noise_uv_rms"
.endc
.end
