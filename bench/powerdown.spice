kombank power-down current: awake from the settled state, then EN low with the clock running
.include stage/kombank.spice
.include build/seq/kb_wakeup_syn.spice

* The post reads from 0.5 us after EN falls to the end, and needs at least 0.2 us.
.param toff=50n tstop=1000n

.include bench/harness.spice

Ven en 0 pwl(0 {vddd} {toff} {vddd} {toff+100p} 0)

* LINE
Vinp vinp_s 0 0.7
Vinn vinn_s 0 0.5

* SETTLED STATE
* The preset of the mismatch bench: awake at tt, RUN and READY set, bank X ending its amplify.
.ic v(xdut.vbst)=1.587 v(xdut.xopamp.cmsense)=0.3267 v(voutp)=0.4096 v(voutn)=0.7726
.ic v(xdut.sxp)=0.4842 v(xdut.sxn)=0.5013 v(xdut.bcsxp)=0.5993 v(xdut.bcsxn)=0.5971
.ic v(xdut.xboost.en)=0 v(xdut.xboost.enb)={vdd} v(xdut.xboost.n1)=1.602 v(xdut.xboost.n2)=1.102
.ic v(xdut.xboost.xq_r.net5)={vdd} v(xdut.xboost.xq_r.net2)=0 v(xdut.xboost.xq_f.net5)=0 v(xdut.xboost.xq_f.net2)={vdd}
.ic v(xdut.xseq.x_40_.net5)={vddd} v(xdut.xseq.x_40_.net2)=0 v(xdut.xseq.x_41_.net5)={vddd} v(xdut.xseq.x_41_.net2)=0
.ic v(xdut.xseq.x_34_.net5)={vddd} v(xdut.xseq.x_34_.net2)=0
.ic v(xdut.xseq.x_35_.net5)={vddd} v(xdut.xseq.x_35_.net2)=0 v(xdut.xseq.x_36_.net5)={vddd} v(xdut.xseq.x_36_.net2)=0
.ic v(xdut.xseq.x_37_.net5)=0 v(xdut.xseq.x_37_.net2)={vddd} v(xdut.xseq.x_38_.net5)={vddd} v(xdut.xseq.x_38_.net2)=0
.ic v(xdut.xseq.x_39_.net5)=0 v(xdut.xseq.x_39_.net2)={vddd} v(xdut.xseq.gate_enable)=0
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
.option method=gear klu rshunt=1e12
* TMAX is 2 ns, because after EN falls only the gate at the CLK pin moves, and a 0.5 ns TMAX set
* most of the time points. The deck at ff_hot then took 28% less CPU time, and idd_ua moved by
* 0.0005 uA.
.tran 0.1n {tstop} 0 2n
.control
set num_threads=1
save v(en) v(ready) i(vvdd) i(vvddd) i(vrefp) i(vrefn) i(vrlp) i(vrln) i(vcm) i(vcmi) i(vibias)
run
let en = v(en)
let ready = v(ready)
let q_vdd = integ(-i(vvdd))
let q_vddd = integ(-i(vvddd))
let q_ibias = integ(i(vibias))
let q_vrefp = integ(-i(vrefp))
let q_vrefn = integ(-i(vrefn))
let q_vrlp = integ(-i(vrlp))
let q_vrln = integ(-i(vrln))
let q_vcm = integ(-i(vcm))
let q_vcmi = integ(-i(vcmi))
linearize en ready q_vdd q_vddd q_ibias q_vrefp q_vrefn q_vrlp q_vrln q_vcm q_vcmi
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt en ready q_vdd q_vddd q_ibias q_vrefp q_vrefn q_vrlp q_vrln q_vcm q_vcmi
.endc
.end
