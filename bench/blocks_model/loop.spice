kb_opamp loop gain and crossover in hold and amplify, for the stage model

* The networks are those of the first cut of the loop bench, with rppd for the switches and without
* its common-mode break.
.param vcmi=0.50 vbst=1.55
* With the CMFB plates floating at DC the operating point failed at ss_hot; rshunt gives them a path.
.option rshunt=1e12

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

* hold loop break, Middlebrook voltage and current injection
Vbhp hvoutp hnp dc 0 ac 0
Vbhn hvoutn hnn dc 0 ac 0 180
Iihp 0 hvoutp dc 0 ac 0
Iihn 0 hvoutn dc 0 ac 0 180

* hold network, p side: CF on the output, CS on VCM, rppd for 40 ohm array paths
XCHF1P hsxp hcfp cap_cmim w=50e-6 l=50e-6 m=1
XCHF2P hsxp hcfp cap_cmim w=50e-6 l=50e-6 m=1
XCHF3P hsxp hcfp cap_cmim w=50e-6 l=50e-6 m=1
XCHF4P hsxp hcfp cap_cmim w=50e-6 l=50e-6 m=1
XRHFP hcfp hnp 0 rppd w=10e-6 l=1.27e-6 m=1 b=0
XCHS1P hsxp hcsp cap_cmim w=50e-6 l=50e-6 m=1
XCHS2P hsxp hcsp cap_cmim w=50e-6 l=50e-6 m=1
XCHS3P hsxp hcsp cap_cmim w=50e-6 l=50e-6 m=1
XCHS4P hsxp hcsp cap_cmim w=50e-6 l=50e-6 m=1
XRHSP hcsp hvcm 0 rppd w=10e-6 l=1.27e-6 m=1 b=0
* wire load estimates
Chwsp hsxp 0 0.1p
Chwop hnp 0 0.2p
Lhsp hsxp hdcp 1e9

* hold network, n side
XCHF1N hsxn hcfn cap_cmim w=50e-6 l=50e-6 m=1
XCHF2N hsxn hcfn cap_cmim w=50e-6 l=50e-6 m=1
XCHF3N hsxn hcfn cap_cmim w=50e-6 l=50e-6 m=1
XCHF4N hsxn hcfn cap_cmim w=50e-6 l=50e-6 m=1
XRHFN hcfn hnn 0 rppd w=10e-6 l=1.27e-6 m=1 b=0
XCHS1N hsxn hcsn cap_cmim w=50e-6 l=50e-6 m=1
XCHS2N hsxn hcsn cap_cmim w=50e-6 l=50e-6 m=1
XCHS3N hsxn hcsn cap_cmim w=50e-6 l=50e-6 m=1
XCHS4N hsxn hcsn cap_cmim w=50e-6 l=50e-6 m=1
XRHSN hcsn hvcm 0 rppd w=10e-6 l=1.27e-6 m=1 b=0
* wire load estimates
Chwsn hsxn 0 0.1p
Chwon hnn 0 0.2p
Lhsn hsxn hdcn 1e9

* next stage and comparators on the hold output
XMHNP hnp hvbst hnsp 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCHNP hnsp 0 cap_cmim w=25.82e-6 l=25.82e-6 m=1
Chcp hnp 0 0.1p
XMHNN hnn hvbst hnsn 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCHNN hnsn 0 cap_cmim w=25.82e-6 l=25.82e-6 m=1
Chcn hnn 0 0.1p
Vhbst hvbst 0 {vbst}

* bank Y samples: its summing nodes sit at VCMI through the reset switch
XRHYP hsyp hvcmi 0 rppd w=1e-6 l=0.7e-6 m=1 b=0
XCHYP hsyp hvcm cap_cmim w=141e-6 l=141e-6 m=1
XRHYN hsyn hvcmi 0 rppd w=1e-6 l=0.7e-6 m=1 b=0
XCHYN hsyn hvcm cap_cmim w=141e-6 l=141e-6 m=1

* AMPLIFY INSTANCE
Xa asxp asxn asyp asyn avoutp avoutn avcm avcmi aibias atx aty aext apd apark acm1 acm2 vdd 0 kb_opamp
Vacm avcm_s 0 0.6
Racm avcm_s avcm 10
Vacmi avcmi_s 0 {vcmi}
Racmi avcmi_s avcmi 10
Baib 0 aibias I = 20u/300.15*(temper+273.15)*max(0, tanh((1.0-v(aibias))/0.05))
Vatx atx 0 {vddd}
Vaty aty 0 0
Vaext aext 0 0
Vapd apd 0 0
Vapark apark 0 0
Vacm1 acm1 0 0
Vacm2 acm2 0 {vbst}

* amplify loop break
Vbap avoutp anp dc 0 ac 0
Vban avoutn ann dc 0 ac 0 180
Iiap 0 avoutp dc 0 ac 0
Iian 0 avoutn dc 0 ac 0 180

* amplify network, p side: CF1 in feedback, CF2 to CF4 on DAC switches, CS floating
XCAF1P asxp acf1p cap_cmim w=50e-6 l=50e-6 m=1
XRAF1P acf1p anp 0 rppd w=10e-6 l=1.27e-6 m=1 b=0
XCAF2P asxp acf2p cap_cmim w=50e-6 l=50e-6 m=1
XRAF2P acf2p avcm 0 rppd w=2e-6 l=0.885e-6 m=1 b=0
XCAF3P asxp acf3p cap_cmim w=50e-6 l=50e-6 m=1
XRAF3P acf3p avcm 0 rppd w=2e-6 l=0.885e-6 m=1 b=0
XCAF4P asxp acf4p cap_cmim w=50e-6 l=50e-6 m=1
XRAF4P acf4p avcm 0 rppd w=2e-6 l=0.885e-6 m=1 b=0
XCAS1P asxp acsp cap_cmim w=50e-6 l=50e-6 m=1
XCAS2P asxp acsp cap_cmim w=50e-6 l=50e-6 m=1
XCAS3P asxp acsp cap_cmim w=50e-6 l=50e-6 m=1
XCAS4P asxp acsp cap_cmim w=50e-6 l=50e-6 m=1
* floating CS bottom plates: plate and open-switch junctions, wire load estimate
* (the 1 Tohm only gives the plates a DC path)
Cabsp acsp 0 0.5p
Rabsp acsp avcm 1e12
* wire load estimates
Cawsp asxp 0 0.1p
Cawop anp 0 0.2p
Lasp asxp adcp 1e9

* amplify network, n side
XCAF1N asxn acf1n cap_cmim w=50e-6 l=50e-6 m=1
XRAF1N acf1n ann 0 rppd w=10e-6 l=1.27e-6 m=1 b=0
XCAF2N asxn acf2n cap_cmim w=50e-6 l=50e-6 m=1
XRAF2N acf2n avcm 0 rppd w=2e-6 l=0.885e-6 m=1 b=0
XCAF3N asxn acf3n cap_cmim w=50e-6 l=50e-6 m=1
XRAF3N acf3n avcm 0 rppd w=2e-6 l=0.885e-6 m=1 b=0
XCAF4N asxn acf4n cap_cmim w=50e-6 l=50e-6 m=1
XRAF4N acf4n avcm 0 rppd w=2e-6 l=0.885e-6 m=1 b=0
XCAS1N asxn acsn cap_cmim w=50e-6 l=50e-6 m=1
XCAS2N asxn acsn cap_cmim w=50e-6 l=50e-6 m=1
XCAS3N asxn acsn cap_cmim w=50e-6 l=50e-6 m=1
XCAS4N asxn acsn cap_cmim w=50e-6 l=50e-6 m=1
Cabsn acsn 0 0.5p
Rabsn acsn avcm 1e12
* wire load estimates
Cawsn asxn 0 0.1p
Cawon ann 0 0.2p
Lasn asxn adcn 1e9

* next stage and comparators on the amplify output
XMANP anp avbst ansp 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCANP ansp 0 cap_cmim w=25.82e-6 l=25.82e-6 m=1
Cacp anp 0 0.1p
XMANN ann avbst ansn 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCANN ansn 0 cap_cmim w=25.82e-6 l=25.82e-6 m=1
Cacn ann 0 0.1p
Vabst avbst 0 {vbst}

XRAYP asyp avcmi 0 rppd w=1e-6 l=0.7e-6 m=1 b=0
XCAYP asyp avcm cap_cmim w=141e-6 l=141e-6 m=1
XRAYN asyn avcmi 0 rppd w=1e-6 l=0.7e-6 m=1 b=0
XCAYN asyn avcm cap_cmim w=141e-6 l=141e-6 m=1

* DIFFERENTIAL OPERATING POINT
* The summing nodes float between capacitors. At DC the inductors feed them
* from VCMI with half of the output difference, as the charge on CF would,
* so that the operating point is closed-loop and not a balance of mismatch.
Bhdcp hdcp 0 V = v(hvcmi) + 0.25*(v(hvoutp) - v(hvoutn))
Bhdcn hdcn 0 V = v(hvcmi) - 0.25*(v(hvoutp) - v(hvoutn))
Badcp adcp 0 V = v(avcmi) + 0.25*(v(avoutp) - v(avoutn))
Badcn adcn 0 V = v(avcmi) - 0.25*(v(avoutp) - v(avoutn))

* COMMON-MODE OPERATING POINT
* The flying capacitors leave cmsense without a DC path. At DC the inductor
* ties it to the level that the switched-capacitor loop settles to
* (output common mode minus VCM plus vnom); above a few Hz it is open.
Lhsrv xh.cmsense hsrv 1e9
Bhsrv hsrv 0 V = (v(hvoutp)+v(hvoutn))/2 - v(hvcm) + v(xh.vnom)
Lasrv xa.cmsense asrv 1e9
Basrv asrv 0 V = (v(avoutp)+v(avoutn))/2 - v(avcm) + v(xa.vnom)

.nodeset v(hvoutp)=0.6 v(hvoutn)=0.6 v(avoutp)=0.6 v(avoutn)=0.6
.nodeset v(hsxp)={vcmi} v(hsxn)={vcmi} v(asxp)={vcmi} v(asxn)={vcmi}

.control
set num_threads=1
save all

* output common mode, which sets the comparators' signal common mode in the stage
op
let cm_hold = (v(hvoutp) + v(hvoutn))/2
echo "out_cm_hold = $&cm_hold"

* voltage injection
alter @vbhp[acmag] = 1
alter @vbhn[acmag] = 1
alter @vbap[acmag] = 1
alter @vban[acmag] = 1
ac dec 20 1k 10g
alter @vbhp[acmag] = 0
alter @vbhn[acmag] = 0
alter @vbap[acmag] = 0
alter @vban[acmag] = 0

* current injection
alter @iihp[acmag] = 1
alter @iihn[acmag] = 1
alter @iiap[acmag] = 1
alter @iian[acmag] = 1
ac dec 20 1k 10g

* LOOP GAINS
let tvh = -ac1.v(hvoutp)/ac1.v(hnp)
let tih = (1 - ac2.i(vbhp))/ac2.i(vbhp)
let th = (tvh*tih - 1)/(tvh + tih + 2)
let tva = -ac1.v(avoutp)/ac1.v(anp)
let tia = (1 - ac2.i(vbap))/ac2.i(vbap)
let ta = (tva*tia - 1)/(tva + tia + 2)
let th_db = db(th)
let ta_db = db(ta)
let th_ph = 180 + ph(th)*180/pi
let ta_ph = 180 + ph(ta)*180/pi

* first 0 dB crossing, interpolated on a log frequency scale
let freq = real(frequency)
let npts = length(freq)
foreach name th ta
  let gdb = {$name}_db
  let gph = {$name}_ph
  let k = 0
  let found = 0
  while k < npts - 1
    if found = 0
      if gdb[k] ge 0
        if gdb[k+1] lt 0
          let t = gdb[k]/(gdb[k] - gdb[k+1])
          let lf = log10(freq[k]) + t*(log10(freq[k+1]) - log10(freq[k]))
          let u = 10^lf
          let p = gph[k] + t*(gph[k+1] - gph[k])
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if found = 0
    let u = 0
    let p = -999
  end
  let ugf_{$name} = u/1e6
  let pm_{$name} = p - 360*(p gt 180)
  let t0_{$name} = gdb[0]
end
* feedback factors at 1 MHz (index 60), seen from the summing node
let beta_h = abs(ac1.v(hsxp)[60]/ac1.v(hnp)[60])
let beta_a = abs(ac1.v(asxp)[60]/ac1.v(anp)[60])
let f60 = freq[60]
echo "beta_freq_hz = $&f60"
echo "beta_hold = $&beta_h"
echo "beta_amp = $&beta_a"
echo "t0_hold_db = $&t0_th"
echo "t0_amp_db = $&t0_ta"
echo "ugf_hold_mhz = $&ugf_th"
echo "ugf_amp_mhz = $&ugf_ta"
echo "pm_hold_deg = $&pm_th"
echo "pm_amp_deg = $&pm_ta"
.endc
.end
