kb_opamp loop gain in hold and amplify

* VCMI is 0.50 V, the level that the DC sweep of bench/opamp_dc.spice sets: the input pair keeps
* 0.2 V of Vds at ss_hot and every tail 0.15 V at ss_cold.
.param vcmi=0.50 vbst=1.55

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

* HOLD NETWORK
* kb_banks with bank X in hold and bank Y sampling, its switch gates held at their levels.
Xhbanks hbxp hbxn hbyp hbyn hsxp hsxn hsyp hsyn hnp hnn hvrefp hvrefn hvcm hvcmi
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
* output route, wire load estimate
Chwop hnp 0 0.2p
Chwon hnn 0 0.2p
Lhsp hsxp hdcp 1e9
Lhsn hsxn hdcn 1e9

* next stage and comparators on the hold output
* The next stage's switch is open in hold, because PHA falls at CLK rise before the hold starts.
XMHNP hnp 0 hnsp 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCHNP hnsp 0 cap_cmim w=25.82e-6 l=25.82e-6 m=1
Chcp hnp 0 0.1p
XMHNN hnn 0 hnsn 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCHNN hnsn 0 cap_cmim w=25.82e-6 l=25.82e-6 m=1
Chcn hnn 0 0.1p
Vhbst hvbst 0 {vbst}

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

* AMPLIFY NETWORK
* kb_banks with bank X amplifying at code 0 and bank Y sampling.
Xabanks abxp abxn abyp abyn asxp asxn asyp asyn anp ann avrefp avrefn avcm avcmi
+ 0 0 avbst 0 vdd 0 vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 avbst avbst avbst avbst 0 0 avbst vdd vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 avbst avbst avbst 0 0 vdd 0 kb_banks
Xabootxp avcm abxp 0 vdd 0 kb_bootsw
Xabootxn avcm abxn 0 vdd 0 kb_bootsw
Xabootyp alinep abyp vdd vdd 0 kb_bootsw
Xabootyn alinen abyn vdd vdd 0 kb_bootsw
Ralinep avcm alinep 50
Ralinen avcm alinen 50
* floating CS bottom plates of bank X: only a DC path
Rabxp abxp avcm 1e12
Rabxn abxn avcm 1e12
Varefp avrefp_s 0 0.85
Rarefp avrefp_s avrefp 10
Varefn avrefn_s 0 0.35
Rarefn avrefn_s avrefn 10
* output route, wire load estimate
Cawop anp 0 0.2p
Cawon ann 0 0.2p
Lasp asxp adcp 1e9
Lasn asxn adcn 1e9

* next stage and comparators on the amplify output
XMANP anp avbst ansp 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCANP ansp 0 cap_cmim w=25.82e-6 l=25.82e-6 m=1
Cacp anp 0 0.1p
XMANN ann avbst ansn 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XCANN ansn 0 cap_cmim w=25.82e-6 l=25.82e-6 m=1
Cacn ann 0 0.1p
Vabst avbst 0 {vbst}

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

* COMMON-MODE LOOP BREAK
* The CM loop closes inside the cell, so it is broken across the gate
* resistor RG. The current of a replica rppd driven by 1 V is copied across
* RG, which equals a 1 V source in series with it. Its AC current also gives
* the conductance for the current-injection run.
Vrep rep_a 0 dc 0.45 ac 0
XRREP rep_a rep_b 0 rppd w=1e-6 l=7.5e-6 m=1 b=0
Vrepm rep_b 0 dc 0.45
Fhcm xh.cmsense xh.cmctl Vrepm 1
Facm xa.cmsense xa.cmctl Vrepm 1
Ihcm 0 xh.cmsense dc 0 ac 0
Iacm 0 xa.cmsense dc 0 ac 0

* Nodes between switched-off devices (the idle pair, the Y plates) have no DC path at -40 C.
.option rshunt=1e12
.nodeset v(hvoutp)=0.6 v(hvoutn)=0.6 v(avoutp)=0.6 v(avoutn)=0.6
.nodeset v(hsxp)={vcmi} v(hsxn)={vcmi} v(asxp)={vcmi} v(asxn)={vcmi}

.control
set num_threads=1
save all

* differential, voltage injection
alter @vbhp[acmag] = 1
alter @vbhn[acmag] = 1
alter @vbap[acmag] = 1
alter @vban[acmag] = 1
ac dec 20 1 10g
alter @vbhp[acmag] = 0
alter @vbhn[acmag] = 0
alter @vbap[acmag] = 0
alter @vban[acmag] = 0

* differential, current injection
alter @iihp[acmag] = 1
alter @iihn[acmag] = 1
alter @iiap[acmag] = 1
alter @iian[acmag] = 1
ac dec 20 1 10g
alter @iihp[acmag] = 0
alter @iihn[acmag] = 0
alter @iiap[acmag] = 0
alter @iian[acmag] = 0

* common mode, voltage injection across RG
alter @vrep[acmag] = 1
ac dec 20 1 10g
alter @vrep[acmag] = 0

* common mode, current injection at cmsense
alter @ihcm[acmag] = 1
alter @iacm[acmag] = 1
ac dec 20 1 10g

* LOOP GAINS
let tvh = -ac1.v(hvoutp)/ac1.v(hnp)
let tih = (1 - ac2.i(vbhp))/ac2.i(vbhp)
let th = (tvh*tih - 1)/(tvh + tih + 2)
let tva = -ac1.v(avoutp)/ac1.v(anp)
let tia = (1 - ac2.i(vbap))/ac2.i(vbap)
let ta = (tva*tia - 1)/(tva + tia + 2)
let grep = ac3.i(vrepm)
let tvch = -ac3.v(xh.cmsense)/(ac3.v(xh.cmsense) + 1)
let ixch = grep*(v(xh.cmsense) - v(xh.cmctl))
let tich = (1 - ixch)/ixch
let tch = (tvch*tich - 1)/(tvch + tich + 2)
let tvca = -ac3.v(xa.cmsense)/(ac3.v(xa.cmsense) + 1)
let ixca = grep*(v(xa.cmsense) - v(xa.cmctl))
let tica = (1 - ixca)/ixca
let tca = (tvca*tica - 1)/(tvca + tica + 2)

let th_db = db(th)
let ta_db = db(ta)
let tch_db = db(tch)
let tca_db = db(tca)
* phase margin from the principal phase, so that a lag past 180 degrees reads negative
let th_ph = 180 + ph(th)*180/pi
let ta_ph = 180 + ph(ta)*180/pi
let tch_ph = 180 + ph(tch)*180/pi
let tca_ph = 180 + ph(tca)*180/pi
let adm = -(ac1.v(avoutp) - ac1.v(avoutn))/(ac1.v(asxp) - ac1.v(asxn))
let adm_db = db(adm)

* first 0 dB crossing above 10 kHz, interpolated on a log frequency scale
let freq = real(frequency)
let npts = length(freq)
foreach name th ta tch tca
  let gdb = {$name}_db
  let gph = {$name}_ph
  let k = 0
  let found = 0
  while k < npts - 1
    if found = 0
      if freq[k] ge 1e4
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
    end
    let k = k + 1
  end
  if found = 0
    let u = 0
    let p = -999
  end
  let ugf_{$name} = u
  let pm_{$name} = p - 360*(p gt 180)
end
let pm_cm = min(pm_tch, pm_tca)
let ugf_hold = ugf_th/1e6
let ugf_amp = ugf_ta/1e6
let a0 = adm_db[0]
echo "pm_hold_deg = $&pm_th"
echo "pm_amplify_deg = $&pm_ta"
echo "pm_cm_deg = $&pm_cm"
echo "a0_db = $&a0"
echo "ugf_hold_mhz = $&ugf_hold"
echo "ugf_amp_mhz = $&ugf_amp"
.endc
.end
