kombank residue sweep for the model: one level in each code, from the settled state
.include stage/kombank.spice
.include build/seq/kb_wakeup_syn.spice

.include bench/harness.spice

Ven en 0 {vddd}

* LINE
* The run starts at +470 mV, the line of the preset below, which bank Y tracks and samples at the
* first CLK rise; that conversion is left out of the comparison. (At +30 mV, as before the preset was
* generated, bank Y's first sample did not settle from 470 mV and its residue left the range.)
* Each of the seven levels, one in each code, then changes 8 ns after a CLK rise and is sampled at
* the next one, so the banks take them in turn (X first). The comparators' thresholds follow the
* output common mode (about 14% smaller at ss_hot than at tt), so each level sits at least 23 mV
* from the thresholds of the block deck at ss_hot and ff_hot. The residues reach +-0.38 V.
Vinp vinp_s 0 pwl(
+ 0 0.8350
+ 8n 0.8350 8.5n 0.3650
+ 58n 0.3650 58.5n 0.8350
+ 108n 0.8350 108.5n 0.6100
+ 158n 0.6100 158.5n 0.4900
+ 208n 0.4900 208.5n 0.7075
+ 258n 0.7075 258.5n 0.5550
+ 308n 0.5550 308.5n 0.6550)
Vinn vinn_s 0 pwl(
+ 0 0.3650
+ 8n 0.3650 8.5n 0.8350
+ 58n 0.8350 58.5n 0.3650
+ 108n 0.3650 108.5n 0.5900
+ 158n 0.5900 158.5n 0.7100
+ 208n 0.7100 208.5n 0.4925
+ 258n 0.4925 258.5n 0.6450
+ 308n 0.6450 308.5n 0.5450)

* SETTLED STATE
* The mismatch bench's preset (bench/settled_state.spice, written by tools/settled_state.py): the
* state of a tt wake-up at a CLK rise where bank X ends its amplify, with the line at 470 mV. At other
* corners the first conversion also pulls the state to that corner, so the model is compared from
* the second on.
.include bench/settled_state.spice

* KLU with rshunt, gear and TMAX 0.5 ns, as the mismatch bench had until KLU stopped one of its 30
* samples (see the design notes; the mismatch bench now uses the default solver).
.option method=gear klu rshunt=1e12
.tran 0.1n 430n 0 0.5n
.control
set num_threads=1
save v(clk_s) v(en) v(pha) v(bank) v(ready) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(voutp) v(voutn)
+ v(vinp_s) v(vinn_s) v(nextp) v(nextn) v(nexttp) v(nexttn) v(gnext)
run
let clk = v(clk_s)
let en = v(en)
let pha = v(pha)
let bank = v(bank)
let ready = v(ready)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
let vin = v(vinp_s) - v(vinn_s)
let vout = v(voutp) - v(voutn)
let vnext = v(nextp) - v(nexttp) - v(nextn) + v(nexttn)
let gnext = v(gnext)
linearize clk en pha bank ready d0 d1 d2 d3 d4 d5 vin vout vnext gnext
set wr_singlescale
set wr_vecnames
wrdata sweep.txt clk en pha bank ready d0 d1 d2 d3 d4 d5 vin vout vnext gnext
.endc
.end
