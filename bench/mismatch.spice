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
* bench/settled_state.spice is written by tools/settled_state.py (make settled-state) from a tt
* wake-up of the stage netlists with the line at its first level here, read at a CLK rise where bank
* X ends its amplify with READY high. Every node of that run except those a source holds gets its
* value, so the run starts in the switched operating point, floating nodes and flip-flops included.
* The operating point holds these nodes and releases them at t=0. The idle path's pair nodes
* (source and drains) float while its bank samples, and their state enters that bank's next hold:
* a preset that leaves them off spoils bank X's first conversion (see the design notes). After a
* change to any netlist, write the preset again.
.include bench/settled_state.spice

* The default sparse solver, not KLU, and TMAX 0.4 ns as in the stage bench. Both KLU and a 0.5 ns
* TMAX stopped a sample with 'timestep too small' at vrefp, where the booster's regulation comparator
* resolved from nearly balanced inputs (design notes, Stage). rshunt puts 1e12 ohm from every node
* to ground (about 1 pA each), which moved idd_ua at ff_hot by 0.007 uA, so that nodes with only
* capacitors on them do not float at DC.
* trtol stays at ngspice's 7. At 15 a sample took 29% less CPU time, but three of 30 samples at tt
* stopped with 'timestep too small'.
.option method=gear rshunt=1e12
.tran 0.1n {50n*periods - 20n} 0 0.4n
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
