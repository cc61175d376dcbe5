kombank bank matching: two levels for each bank inside code +3, from the settled state
.include stage/kombank.spice
.include build/seq/kb_wakeup_syn.spice

.param periods=6

.include bench/harness.spice

Ven en 0 {vddd}

* LINE
* 470 mV at clock rises 4k and 4k+3, 360 mV at 4k+1 and 4k+2, so that the last four conversions of a
* run of 4k+2 periods give each bank both levels. Both lie in code +3. The low level sits 47.5 mV
* above the comparator threshold, about six comparator sigmas, because at 32.5 mV one of 30 samples
* decided it as code +2. The high level sits 30 mV below full scale. A pair 110 mV apart turns a 0.1%
* gain difference into 0.44 mV of residue, 1.8 times what a pair inside code 0 gives. Each level
* changes 8 ns after a rise, because the sampling edges trail CLK by up to 4 ns.
Vinp vinp_s 0 pwl(0 0.835 8n 0.835 8.5n 0.78 108n 0.78 108.5n 0.835 208n 0.835) r=8n
Vinn vinn_s 0 pwl(0 0.365 8n 0.365 8.5n 0.42 108n 0.42 108.5n 0.365 208n 0.365) r=8n

* SETTLED STATE
* Taken from a tt wake-up with this line and the low level still at 345 mV, at the CLK rise 1 us
* after EN (about 250 ns after READY), while bank X ends its amplify. Bank X sampled the 470 mV level
* at the rise before, so the move of the low level leaves these values as they were. The operating
* point holds these nodes and releases them at t=0, so every flip-flop and latch that the clock does
* not write before its first edge gets its storage nodes here, and so do the nodes that float at DC
* (the summing nodes and CS plates of bank X). VBST ripples between about 1.53 and 1.61 V.
* The output and the summing nodes of bank X disagree here, and the output jumps from -0.36 V to
* about -0.06 V within 0.3 ns of the release. The post uses only the last four conversions.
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

* KLU cut the CPU time of a mismatch sample by about 40% against the default solver, but finds no
* operating point while nodes with only capacitors on them float at DC. rshunt puts 1e12 ohm from
* every node to ground (about 1 pA each), which moved idd_ua at ff_hot by 0.007 uA.
* trtol stays at ngspice's 7. At 15 a sample took 29% less CPU time, but three of 30 samples at tt
* stopped with 'timestep too small'.
.option method=gear klu rshunt=1e12
* TMAX is 0.5 ns as in the stage bench: the busy edges set the step.
.tran 0.1n {50n*periods - 20n} 0 0.5n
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
wrdata mismatch.txt clk en pha bank ready d0 d1 d2 d3 d4 d5 vin vout vnext gnext
.endc
.end
