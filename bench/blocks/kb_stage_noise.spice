kombank input-referred noise in hold and amplify, an estimate from .noise

* Both configurations of the loop bench, each switch gate held at its level in that phase.
.param vcmi=0.50 vbst=1.55
* KLU breaks .noise here.
.options sparse

* SUPPLY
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

* HOLD NETWORK
* bank X holds, bank Y samples
Xhbanks hbxp hbxn hbyp hbyn hsxp hsxn hsyp hsyn hvoutp hvoutn hvrefp hvrefn hvcm hvcmi
+ 0 hvbst hvbst 0 0 0 vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 hvbst 0 0 hvbst vdd vdd vdd vdd vdd
+ vdd vdd vdd 0 0 0 0 0 0 hvbst hvbst hvbst hvbst 0 vdd 0 kb_banks
Xhbootxp hvcm hbxp 0 vdd 0 kb_bootsw
Xhbootxn hvcm hbxn 0 vdd 0 kb_bootsw
Xhbootyp hlinep hbyp vdd vdd 0 kb_bootsw
Xhbootyn hlinen hbyn vdd vdd 0 kb_bootsw
Rhlinep hvcm hlinep 50
Rhlinen hvcm hlinen 50
Vhrefp hvrefp_s 0 0.85
Rhrefp hvrefp_s hvrefp 10
Vhrefn hvrefn_s 0 0.35
Rhrefn hvrefn_s hvrefn 10
* wire loads of the stage netlist and the loop bench
Chwsxp hsxp 0 30f
Chwsxn hsxn 0 30f
Chwsyp hsyp 0 30f
Chwsyn hsyn 0 30f
Chwop hvoutp 0 0.2p
Chwon hvoutn 0 0.2p

* next stage and comparators on the hold output
* The next stage's switch stays closed in hold as in the loop bench, and stands in for the
* comparators, which sample this output at the end of hold.
XMHNP hvoutp hvbst hnsp 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCHNP hnsp 0 cap_cmim w=25.82e-6 l=25.82e-6 m=1
Chcp hvoutp 0 0.1p
XMHNN hvoutn hvbst hnsn 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCHNN hnsn 0 cap_cmim w=25.82e-6 l=25.82e-6 m=1
Chcn hvoutn 0 0.1p
Vhbst hvbst 0 {vbst}

* AMPLIFY INSTANCE
Xa asxp asxn asyp asyn avoutp avoutn avcm avcmi aibias atx aty aext apd apark acm1 acm2 vdd 0 kb_opamp
Vacm avcm_s 0 0.6
Racm avcm_s avcm 10
* Its AC drive serves the capacitance reference below and is the input that .noise asks for.
Vacmi avcmi_s 0 dc {vcmi} ac 1
Racmi avcmi_s avcmi 10
Baib 0 aibias I = 20u/300.15*(temper+273.15)*max(0, tanh((1.0-v(aibias))/0.05))
Vatx atx 0 {vddd}
Vaty aty 0 0
Vaext aext 0 0
Vapd apd 0 0
Vapark apark 0 0
Vacm1 acm1 0 0
Vacm2 acm2 0 {vbst}

* AMPLIFY NETWORK
* Bank X amplifies at code 0 and bank Y samples. Only the reset switches use the VCMI pin of
* kb_banks, so Vq carries the charge of bank Y's summing nodes.
Xabanks abxp abxn abyp abyn asxp asxn asyp asyn avoutp avoutn avrefp avrefn avcm aqv
+ 0 0 avbst 0 vdd 0 vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 avbst avbst avbst avbst 0 0 avbst vdd vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 avbst avbst avbst 0 0 vdd 0 kb_banks
Vq avcmi aqv 0
Xabootxp avcm abxp 0 vdd 0 kb_bootsw
Xabootxn avcm abxn 0 vdd 0 kb_bootsw
Xabootyp alinep abyp vdd vdd 0 kb_bootsw
Xabootyn alinen abyn vdd vdd 0 kb_bootsw
Ralinep avcm alinep 50
Ralinen avcm alinen 50
* floating CS bottom plates of bank X: a DC path only
Rabxp abxp avcm 1e12 noisy=0
Rabxn abxn avcm 1e12 noisy=0
Varefp avrefp_s 0 0.85
Rarefp avrefp_s avrefp 10
Varefn avrefn_s 0 0.35
Rarefn avrefn_s avrefn 10
Cawsxp asxp 0 30f
Cawsxn asxn 0 30f
Cawsyp asyp 0 30f
Cawsyn asyn 0 30f
Cawop avoutp 0 0.2p
Cawon avoutn 0 0.2p

* next stage and comparators on the amplify output
XMANP avoutp avbst ansp 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCANP ansp 0 cap_cmim w=25.82e-6 l=25.82e-6 m=1
Cacp avoutp 0 0.1p
XMANN avoutn avbst ansn 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCANN ansn 0 cap_cmim w=25.82e-6 l=25.82e-6 m=1
Cacn avoutn 0 0.1p
Vabst avbst 0 {vbst}

* OPERATING POINT
* As in the loop bench, the inductors close the floating summing nodes and cmsense at DC only.
Lhsp hsxp hdcp 1e9
Lhsn hsxn hdcn 1e9
Lasp asxp adcp 1e9
Lasn asxn adcn 1e9
Bhdcp hdcp 0 V = v(hvcmi) + 0.25*(v(hvoutp) - v(hvoutn))
Bhdcn hdcn 0 V = v(hvcmi) - 0.25*(v(hvoutp) - v(hvoutn))
Badcp adcp 0 V = v(avcmi) + 0.25*(v(avoutp) - v(avoutn))
Badcn adcn 0 V = v(avcmi) - 0.25*(v(avoutp) - v(avoutn))
Lhsrv xh.cmsense hsrv 1e9
Bhsrv hsrv 0 V = (v(hvoutp)+v(hvoutn))/2 - v(hvcm) + v(xh.vnom)
Lasrv xa.cmsense asrv 1e9
Basrv asrv 0 V = (v(avoutp)+v(avoutn))/2 - v(avcm) + v(xa.vnom)

* PROBES
* Voltage across CS of the holding bank, which CS keeps when it floats at the end of hold.
Ehcsp hcsp 0 hsxp hbxp 1
Ehcsn hcsn 0 hsxn hbxn 1
* Current of the sampling summing nodes as a voltage, integrated to charge below.
Hq aq 0 Vq 1
Btemp temp 0 V = temper

* CAPACITANCE AND RESISTOR REFERENCES
* four units as CS, and one kit resistor of each kind for the noise check against 4kTR
Vcs csa 0 dc 0 ac 1
XCS1 csa 0 cap_cmim w=50e-6 l=50e-6 m=1
XCS2 csa 0 cap_cmim w=50e-6 l=50e-6 m=1
XCS3 csa 0 cap_cmim w=50e-6 l=50e-6 m=1
XCS4 csa 0 cap_cmim w=50e-6 l=50e-6 m=1
Irppd 0 rppda dc 0 ac 1
XRPPD rppda 0 0 rppd w=1e-6 l=7.5e-6 m=1 b=0
Irhigh 0 rhigha dc 0 ac 1
XRHIGH rhigha 0 0 rhigh w=0.5e-6 l=247e-6 m=1 b=0

.nodeset v(hvoutp)=0.6 v(hvoutn)=0.6 v(avoutp)=0.6 v(avoutn)=0.6
.nodeset v(hsxp)={vcmi} v(hsxn)={vcmi} v(asxp)={vcmi} v(asxn)={vcmi}

.control
set num_threads=1

op
let kt = 1.380649e-23*(v(temp) + 273.15)
set kt = "$&kt"

* REFERENCES AT 100 KHZ
ac lin 1 100k 100k
let csample = abs(imag(i(vq)))/(2*pi*100e3)
let cs = abs(imag(i(vcs)))/(2*pi*100e3)
let rppd_ohm = real(v(rppda))
let rhigh_ohm = real(v(rhigha))
set csample = "$&csample"
set cs = "$&cs"
set rppd_ohm = "$&rppd_ohm"
set rhigh_ohm = "$&rhigh_ohm"

* HOLD
* Every analysis starts with no plots left, so that one which fails leaves its figures empty
* instead of reading the plot before it.
* The next stage's switch and 1 pF sample the output in both phases. That switch and its
* capacitor's series resistor make the next stage's kT/C, so their spectra are taken out.
destroy all
noise v(hnsp,hnsn) vacmi dec 20 1k 100g 1
setplot previous
let p = onoise_spectrum^2
foreach dev xmhnp xmhnn
  let p = p - onoise_n.{$dev}.nsg13_lv_nmos_idid^2 - onoise_n.{$dev}.nsg13_lv_nmos_igig^2
  let p = p - onoise_n.{$dev}.nsg13_lv_nmos_igs^2 - onoise_n.{$dev}.nsg13_lv_nmos_igd^2
  let p = p - onoise_n.{$dev}.nsg13_lv_nmos_rgate^2
end
foreach cap xchnp xchnn
  let p = p - onoise_r.{$cap}.r1_thermal^2
end
let total = integ(p)
let last = length(total) - 1
let hold_out = sqrt(total[last])
* share of the last decade
let hold_tail = (total[last] - total[last-20])/total[last]
set hold_out = "$&hold_out"
set hold_tail = "$&hold_tail"

destroy all
noise v(hcsp,hcsn) vacmi dec 20 1k 100g 1
setplot previous
let total = integ(onoise_spectrum^2)
let hold_frozen = sqrt(total[length(total)-1])
let k = 0
while frequency[k] lt 1/(2*pi*25e-9)
  let k = k + 1
end
let hold_frozen_slow = total[k]
set hold_frozen = "$&hold_frozen"
set hold_frozen_slow = "$&hold_frozen_slow"

* AMPLIFY
destroy all
noise v(ansp,ansn) vacmi dec 20 1k 100g 1
setplot previous
let p = onoise_spectrum^2
foreach dev xmanp xmann
  let p = p - onoise_n.{$dev}.nsg13_lv_nmos_idid^2 - onoise_n.{$dev}.nsg13_lv_nmos_igig^2
  let p = p - onoise_n.{$dev}.nsg13_lv_nmos_igs^2 - onoise_n.{$dev}.nsg13_lv_nmos_igd^2
  let p = p - onoise_n.{$dev}.nsg13_lv_nmos_rgate^2
end
foreach cap xcanp xcann
  let p = p - onoise_r.{$cap}.r1_thermal^2
end
let total = integ(p)
let last = length(total) - 1
let amplify_out = sqrt(total[last])
let amplify_tail = (total[last] - total[last-20])/total[last]
let k = 0
while frequency[k] lt 1/(2*pi*25e-9)
  let k = k + 1
end
let amplify_slow = total[k]
set amplify_out = "$&amplify_out"
set amplify_slow = "$&amplify_slow"
set amplify_tail = "$&amplify_tail"

* SAMPLING
* Charge of the sampling bank's summing nodes when its reset switch opens, integrated from the
* current through Vq. Vq carries both sides, so this is the charge of their sum, in which the
* common-mode sources count as well.
destroy all
noise v(aq) vacmi dec 40 1k 100g
setplot previous
let total = integ((onoise_spectrum/(2*pi*real(frequency)))^2)
let qvar = total[length(total)-1]
set qvar = "$&qvar"

* RESISTORS
destroy all
noise v(rppda) vacmi lin 2 10k 20k
setplot previous
let ratio = onoise_spectrum[0]/sqrt(4*$kt*$rppd_ohm)
set rppd_ratio = "$&ratio"
destroy all
noise v(rhigha) vacmi lin 2 10k 20k
setplot previous
let ratio = onoise_spectrum[0]/sqrt(4*$kt*$rhigh_ohm)
set rhigh_ratio = "$&ratio"

* FIGURES
* Hold gain CS/CF and amplify gain CS/CF1 are taken at their nominal 1 and 4.
let hold_out_uv_rms = 1e6*$hold_out
let amplify_out_uv_rms = 1e6*$amplify_out
let hold_loop_uv_rms = hold_out_uv_rms/1
let amplify_loop_uv_rms = amplify_out_uv_rms/4
let hold_frozen_uv_rms = 1e6*$hold_frozen
let sampled_noise_uv_rms = 1e6*sqrt($qvar)/$cs
let hold_noise_uv_rms = sqrt(sampled_noise_uv_rms^2 + hold_loop_uv_rms^2)
let amplify_noise_uv_rms = sqrt(sampled_noise_uv_rms^2 + amplify_loop_uv_rms^2)
let stage_noise_uv_rms = sqrt(sampled_noise_uv_rms^2 + hold_frozen_uv_rms^2 + amplify_loop_uv_rms^2)
* Below 1/(2 pi 25 ns) the frozen hold term and the amplify term come from the same slow op-amp
* noise and add with one sign, as the offset does. The bound adds those parts coherently.
let slow_uv2 = 1e12*sqrt($hold_frozen_slow*$amplify_slow)/4
let stage_noise_bound_uv_rms = sqrt(stage_noise_uv_rms^2 + 2*slow_uv2)
let ktc_ratio = $qvar/($kt*$csample)
let csample_pf = 1e12*$csample
let cs_pf = 1e12*$cs
let hold_tail_pct = 100*$hold_tail
let amplify_tail_pct = 100*$amplify_tail
let rppd_noise_ratio = $rppd_ratio
let rhigh_noise_ratio = $rhigh_ratio
echo "hold_out_uv_rms = $&hold_out_uv_rms"
echo "amplify_out_uv_rms = $&amplify_out_uv_rms"
echo "hold_loop_uv_rms = $&hold_loop_uv_rms"
echo "amplify_loop_uv_rms = $&amplify_loop_uv_rms"
echo "hold_frozen_uv_rms = $&hold_frozen_uv_rms"
echo "sampled_noise_uv_rms = $&sampled_noise_uv_rms"
echo "hold_noise_uv_rms = $&hold_noise_uv_rms"
echo "amplify_noise_uv_rms = $&amplify_noise_uv_rms"
echo "stage_noise_uv_rms = $&stage_noise_uv_rms"
echo "stage_noise_bound_uv_rms = $&stage_noise_bound_uv_rms"
echo "ktc_ratio = $&ktc_ratio"
echo "csample_pf = $&csample_pf"
echo "cs_pf = $&cs_pf"
echo "hold_tail_pct = $&hold_tail_pct"
echo "amplify_tail_pct = $&amplify_tail_pct"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
echo "rhigh_noise_ratio = $&rhigh_noise_ratio"
.endc
.end
