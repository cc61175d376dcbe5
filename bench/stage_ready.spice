kombank stage: the first conversions after READY, next to the outer thresholds
.include stage/kombank.spice
.include build/seq/kb_wakeup_syn.spice

.param ten=710n

.include bench/harness.spice

Ven en 0 pwl(0 0 {ten} 0 {ten+100p} {vddd})

* LINE
* The supplies are up from the start, with every node at 0 V, and EN rises 700 ns later, when VBST
* has settled at VDD through the park device. READY rises just after the CLK rise at 1600 ns, and
* the conversion sampled at that rise is the first whose residue is taken with READY high. From
* that conversion on, the levels lie 59.5 to 83.5 mV outside the outer thresholds, of both signs.
* A comparator that trips more than 62.5 mV late codes them one step low with the residue out of
* range, except 0.372 V. The nine levels repeat once, so each reaches both banks. The PWL is
* written by tools/stage_levels.py --ready.
Vinp vinp_s 0 pwl(
+ 0 0.79800
+ 1608n 0.79800 1608.5n 0.40200
+ 1658n 0.40200 1658.5n 0.79400
+ 1708n 0.79400 1708.5n 0.40600
+ 1758n 0.40600 1758.5n 0.79000
+ 1808n 0.79000 1808.5n 0.41000
+ 1858n 0.41000 1858.5n 0.78600
+ 1908n 0.78600 1908.5n 0.41400
+ 1958n 0.41400 1958.5n 0.60000
+ 2008n 0.60000 2008.5n 0.79800
+ 2058n 0.79800 2058.5n 0.40200
+ 2108n 0.40200 2108.5n 0.79400
+ 2158n 0.79400 2158.5n 0.40600
+ 2208n 0.40600 2208.5n 0.79000
+ 2258n 0.79000 2258.5n 0.41000
+ 2308n 0.41000 2308.5n 0.78600
+ 2358n 0.78600 2358.5n 0.41400
+ 2408n 0.41400 2408.5n 0.60000)
Vinn vinn_s 0 pwl(
+ 0 0.40200
+ 1608n 0.40200 1608.5n 0.79800
+ 1658n 0.79800 1658.5n 0.40600
+ 1708n 0.40600 1708.5n 0.79400
+ 1758n 0.79400 1758.5n 0.41000
+ 1808n 0.41000 1808.5n 0.79000
+ 1858n 0.79000 1858.5n 0.41400
+ 1908n 0.41400 1908.5n 0.78600
+ 1958n 0.78600 1958.5n 0.60000
+ 2008n 0.60000 2008.5n 0.40200
+ 2058n 0.40200 2058.5n 0.79800
+ 2108n 0.79800 2108.5n 0.40600
+ 2158n 0.40600 2158.5n 0.79400
+ 2208n 0.79400 2208.5n 0.41000
+ 2258n 0.41000 2258.5n 0.79000
+ 2308n 0.79000 2308.5n 0.41400
+ 2358n 0.41400 2358.5n 0.78600
+ 2408n 0.78600 2408.5n 0.60000)

* Solver and time step as in bench/stage.spice.
.option method=gear klu rshunt=1e12
.tran 0.1n 2540n 0 0.4n uic
.control
set num_threads=1
save v(clk_s) v(en) v(ready) v(pha) v(bank) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(voutp) v(voutn) v(vinp_s) v(vinn_s)
+ v(nextp) v(nextn) v(nexttp) v(nexttn) v(gnext)
+ v(vcm)
run
let clk = v(clk_s)
let en = v(en)
let ready = v(ready)
let pha = v(pha)
let bank = v(bank)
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
let vcmout = (v(voutp) + v(voutn))/2
let vcm = v(vcm)
linearize clk en ready pha bank d0 d1 d2 d3 d4 d5 vin vout vnext gnext vcmout vcm
set wr_singlescale
set wr_vecnames
wrdata ready.txt clk en ready pha bank d0 d1 d2 d3 d4 d5 vin vout vnext gnext vcmout vcm
.endc
.end
