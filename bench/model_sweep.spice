kombank residue sweep for the model: one level in each code, from the settled state
.include stage/kombank.spice
.include build/seq/kb_wakeup_syn.spice

.include bench/harness.spice

Ven en 0 {vddd}

* LINE
* The run starts at +30 mV, which bank Y samples at the first CLK rise, as in the preset below.
* Each of the seven levels, one in each code, then changes 8 ns after a CLK rise and is sampled at
* the next one, so the banks take them in turn (X first). The comparators' thresholds follow the
* output common mode (about 14% smaller at ss_hot than at tt), so each level sits at least 23 mV
* from the thresholds of the block deck at ss_hot and ff_hot. The residues reach +-0.38 V.
Vinp vinp_s 0 pwl(
+ 0 0.6150
+ 8n 0.6150 8.5n 0.3650
+ 58n 0.3650 58.5n 0.8350
+ 108n 0.8350 108.5n 0.6100
+ 158n 0.6100 158.5n 0.4900
+ 208n 0.4900 208.5n 0.7075
+ 258n 0.7075 258.5n 0.5550
+ 308n 0.5550 308.5n 0.6550)
Vinn vinn_s 0 pwl(
+ 0 0.5850
+ 8n 0.5850 8.5n 0.8350
+ 58n 0.8350 58.5n 0.3650
+ 108n 0.3650 108.5n 0.5900
+ 158n 0.5900 158.5n 0.7100
+ 208n 0.7100 208.5n 0.4925
+ 258n 0.4925 258.5n 0.6450
+ 308n 0.6450 308.5n 0.5450)

* SETTLED STATE
* The state of a tt wake-up at the CLK rise 1 us after EN, while bank X ends its amplify (the
* mismatch bench starts from the same state). At other corners the first
* conversion pulls the state to that corner, so the model is compared from the second on.
.ic v(xdut.vbst)=1.587 v(xdut.xopamp.cmsense)=0.3267 v(voutp)=0.4096 v(voutn)=0.7726
.ic v(xdut.sxp)=0.4842 v(xdut.sxn)=0.5013 v(xdut.bcsxp)=0.5993 v(xdut.bcsxn)=0.5971
.ic v(xdut.xboost.en)=0 v(xdut.xboost.enb)={vdd} v(xdut.xboost.n1)=1.602 v(xdut.xboost.n2)=1.102
.ic v(xdut.xboost.xq_r.net5)={vdd} v(xdut.xboost.xq_r.net2)=0 v(xdut.xboost.xq_f.net5)=0 v(xdut.xboost.xq_f.net2)={vdd}
* sequencer: RUN and READY set, count at 11, clock gate closed
.ic v(xdut.xseq.x_40_.net5)={vddd} v(xdut.xseq.x_40_.net2)=0 v(xdut.xseq.x_41_.net5)={vddd} v(xdut.xseq.x_41_.net2)=0
.ic v(xdut.xseq.x_34_.net5)={vddd} v(xdut.xseq.x_34_.net2)=0
.ic v(xdut.xseq.x_35_.net5)={vddd} v(xdut.xseq.x_35_.net2)=0 v(xdut.xseq.x_36_.net5)={vddd} v(xdut.xseq.x_36_.net2)=0
.ic v(xdut.xseq.x_37_.net5)=0 v(xdut.xseq.x_37_.net2)={vddd} v(xdut.xseq.x_38_.net5)={vddd} v(xdut.xseq.x_38_.net2)=0
.ic v(xdut.xseq.x_39_.net5)=0 v(xdut.xseq.x_39_.net2)={vddd} v(xdut.xseq.gate_enable)=0
* kb_phases: divider with bank X processed, ready retimed three times
.ic v(xdut.xphases.x2.net5)={vddd} v(xdut.xphases.x2.net2)=0 v(xdut.xphases.x3.net5)={vddd} v(xdut.xphases.x3.net2)=0
.ic v(xdut.xphases.x84.net5)={vddd} v(xdut.xphases.x84.net2)=0
.ic v(xdut.xphases.x85.net5)={vddd} v(xdut.xphases.x85.net2)=0
* comparators: in reset at the CLK rise
.ic v(xdut.xcomp1.xl)=0 v(xdut.xcomp1.xr)=0 v(xdut.xcomp2.xl)=0 v(xdut.xcomp2.xr)=0
.ic v(xdut.xcomp3.xl)=0 v(xdut.xcomp3.xr)=0 v(xdut.xcomp4.xl)=0 v(xdut.xcomp4.xr)=0
.ic v(xdut.xcomp5.xl)=0 v(xdut.xcomp5.xr)=0 v(xdut.xcomp6.xl)=0 v(xdut.xcomp6.xr)=0

* Same solver settings as the mismatch bench (KLU with rshunt, gear, TMAX 0.5 ns).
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
