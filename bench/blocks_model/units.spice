kb_banks unit capacitors seen from the summing nodes, for the stage model
* Each bank has CF1 on the output (prc), CF2 on the first DAC level (dp1), CF3 on VCM (dz2) and
* CF4 on the other DAC level (dn3). One port at a time carries 1 V of AC, and the current into a
* summing node, held by a 0 V source, gives the capacitance of the units that the port reaches.
.param von=1.55

* PORTS
Vrefp vrefp 0 dc 0.85 ac 0
Vrefn vrefn 0 dc 0.35 ac 0
Vcm vcm 0 dc 0.6 ac 0
Vcmi vcmi 0 dc 0.5
Voutp voutp 0 dc 0.6 ac 0
Voutn voutn 0 dc 0.6 ac 0
Vbxp bcsxp 0 dc 0.6 ac 0
Vbxn bcsxn 0 dc 0.6 ac 0
Vbyp bcsyp 0 dc 0.6 ac 0
Vbyn bcsyn 0 dc 0.6 ac 0
Vsxp sxp 0 0.6
Vsxn sxn 0 0.6
Vsyp syp 0 0.6
Vsyn syn 0 0.6

* SWITCH GATES
* Boosted NMOS gates at on or off; the PMOS switches are on at off and open at poff (VDD),
* the plain NMOS switches to VREFN are on at poff.
Von on 0 {von}
Voff off 0 0
Vpoff poff 0 {vdd}

Xbanks bcsxp bcsxn bcsyp bcsyn sxp sxn syp syn voutp voutn vrefp vrefn vcm vcmi
+ off off on off poff off off poff poff poff poff off poff off off off off poff off on off
+ off off on off poff off off poff poff poff poff off poff off off off off poff off on off
+ off off poff 0 kb_banks

.control
set num_threads=1
let w = 2*pi*1e6

alter @vbxp[acmag] = 1
alter @vbxn[acmag] = 1
alter @vbyp[acmag] = 1
alter @vbyn[acmag] = 1
ac lin 1 1meg 1meg
alter @vbxp[acmag] = 0
alter @vbxn[acmag] = 0
alter @vbyp[acmag] = 0
alter @vbyn[acmag] = 0

alter @voutp[acmag] = 1
alter @voutn[acmag] = 1
ac lin 1 1meg 1meg
alter @voutp[acmag] = 0
alter @voutn[acmag] = 0

alter @vrefp[acmag] = 1
ac lin 1 1meg 1meg
alter @vrefp[acmag] = 0

alter @vrefn[acmag] = 1
ac lin 1 1meg 1meg
alter @vrefn[acmag] = 0

alter @vcm[acmag] = 1
ac lin 1 1meg 1meg

* pF, from the current into each summing node
foreach b x y
  let cs_p = abs(imag(ac1.i(vs{$b}p)))/w*1e12
  let cs_n = abs(imag(ac1.i(vs{$b}n)))/w*1e12
  let cf1_p = abs(imag(ac2.i(vs{$b}p)))/w*1e12
  let cf1_n = abs(imag(ac2.i(vs{$b}n)))/w*1e12
  let cf2_p = abs(imag(ac3.i(vs{$b}p)))/w*1e12
  let cf4_n = abs(imag(ac3.i(vs{$b}n)))/w*1e12
  let cf4_p = abs(imag(ac4.i(vs{$b}p)))/w*1e12
  let cf2_n = abs(imag(ac4.i(vs{$b}n)))/w*1e12
  let cf3_p = abs(imag(ac5.i(vs{$b}p)))/w*1e12
  let cf3_n = abs(imag(ac5.i(vs{$b}n)))/w*1e12
  echo "cs_{$b}p_pf = $&cs_p"
  echo "cs_{$b}n_pf = $&cs_n"
  echo "cf1_{$b}p_pf = $&cf1_p"
  echo "cf1_{$b}n_pf = $&cf1_n"
  echo "cf2_{$b}p_pf = $&cf2_p"
  echo "cf2_{$b}n_pf = $&cf2_n"
  echo "cf3_{$b}p_pf = $&cf3_p"
  echo "cf3_{$b}n_pf = $&cf3_n"
  echo "cf4_{$b}p_pf = $&cf4_p"
  echo "cf4_{$b}n_pf = $&cf4_n"
end
.endc
.end
