kombank power-down current: awake, then EN low with the clock running
.include stage/kombank.spice
.include build/seq/kb_wakeup_syn.spice

.param toff=700n

.include bench/harness.spice

Ven en 0 pwl(0 0 10n 0 10.1n {vddd} {toff} {vddd} {toff+100p} 0)

* LINE
Vinp vinp_s 0 0.7
Vinn vinn_s 0 0.5

.option method=gear xtrtol=7
.tran 0.1n 1400n
.control
set num_threads=1
save v(en) i(vvdd) i(vvddd) i(vrefp) i(vrefn) i(vrlp) i(vrln) i(vcm) i(vcmi) i(vibias)
run
let en = v(en)
let q_vdd = integ(-i(vvdd))
let q_vddd = integ(-i(vvddd))
let q_ibias = integ(i(vibias))
let q_vrefp = integ(-i(vrefp))
let q_vrefn = integ(-i(vrefn))
let q_vrlp = integ(-i(vrlp))
let q_vrln = integ(-i(vrln))
let q_vcm = integ(-i(vcm))
let q_vcmi = integ(-i(vcmi))
linearize en q_vdd q_vddd q_ibias q_vrefp q_vrefn q_vrlp q_vrln q_vcm q_vcmi
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt en q_vdd q_vddd q_ibias q_vrefp q_vrefn q_vrlp q_vrln q_vcm q_vcmi
.endc
.end
