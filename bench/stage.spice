kombank stage: wake-up from power-down, then 32 levels that cover every code
.include stage/kombank.spice
.include build/seq/kb_wakeup_syn.spice

.param ten=10n

.include bench/harness.spice

Ven en 0 pwl(0 0 {ten} 0 {ten+100p} {vddd})

* LINE
* READY rises about 2 ns after the CLK rise at 900 ns, just after PHA falls there, so the
* conversion sampled at that rise is the first whose residue the back end takes with READY high.
* The 32 judged levels are sampled from that rise on. Each level is held across one CLK rise and changes 8 ns after it, once the phases of the stage (2 to
* 2.5 ns behind CLK) have moved, so the bank that starts sampling then tracks it for the rest of
* the period.
* The 32 levels reach +-0.49 V and take every code at least four times. In each code they are
* spread evenly from 17.5 mV inside its thresholds (to 0.49 V in the end codes), so a code moves
* only with a comparator offset above two sigma (8 mV). The sign changes every two levels, so each
* bank sees both signs. A mirror pair (+v, -v) straddles each sign change, in order of falling
* residue from +-0.46 V, and the pair of the smallest residue is split over the first and last
* level. The PWL is written by tools/stage_levels.py.
Vinp vinp_s 0 pwl(
+ 0 0.78100
+ 908n 0.78100 908.5n 0.84500
+ 958n 0.84500 958.5n 0.35500
+ 1008n 0.35500 1008.5n 0.37100
+ 1058n 0.37100 1058.5n 0.82900
+ 1108n 0.82900 1108.5n 0.81300
+ 1158n 0.81300 1158.5n 0.38700
+ 1208n 0.38700 1208.5n 0.43500
+ 1258n 0.43500 1258.5n 0.76500
+ 1308n 0.76500 1308.5n 0.74750
+ 1358n 0.74750 1358.5n 0.45250
+ 1408n 0.45250 1408.5n 0.49750
+ 1458n 0.49750 1458.5n 0.70250
+ 1508n 0.70250 1508.5n 0.68500
+ 1558n 0.68500 1558.5n 0.51500
+ 1608n 0.51500 1608.5n 0.56000
+ 1658n 0.56000 1658.5n 0.64000
+ 1708n 0.64000 1708.5n 0.62250
+ 1758n 0.62250 1758.5n 0.57750
+ 1808n 0.57750 1808.5n 0.40300
+ 1858n 0.40300 1858.5n 0.79700
+ 1908n 0.79700 1908.5n 0.73250
+ 1958n 0.73250 1958.5n 0.46750
+ 2008n 0.46750 2008.5n 0.48250
+ 2058n 0.48250 2058.5n 0.71750
+ 2108n 0.71750 2108.5n 0.67000
+ 2158n 0.67000 2158.5n 0.53000
+ 2208n 0.53000 2208.5n 0.54500
+ 2258n 0.54500 2258.5n 0.65500
+ 2308n 0.65500 2308.5n 0.60750
+ 2358n 0.60750 2358.5n 0.59250
+ 2408n 0.59250 2408.5n 0.41900)
Vinn vinn_s 0 pwl(
+ 0 0.41900
+ 908n 0.41900 908.5n 0.35500
+ 958n 0.35500 958.5n 0.84500
+ 1008n 0.84500 1008.5n 0.82900
+ 1058n 0.82900 1058.5n 0.37100
+ 1108n 0.37100 1108.5n 0.38700
+ 1158n 0.38700 1158.5n 0.81300
+ 1208n 0.81300 1208.5n 0.76500
+ 1258n 0.76500 1258.5n 0.43500
+ 1308n 0.43500 1308.5n 0.45250
+ 1358n 0.45250 1358.5n 0.74750
+ 1408n 0.74750 1408.5n 0.70250
+ 1458n 0.70250 1458.5n 0.49750
+ 1508n 0.49750 1508.5n 0.51500
+ 1558n 0.51500 1558.5n 0.68500
+ 1608n 0.68500 1608.5n 0.64000
+ 1658n 0.64000 1658.5n 0.56000
+ 1708n 0.56000 1708.5n 0.57750
+ 1758n 0.57750 1758.5n 0.62250
+ 1808n 0.62250 1808.5n 0.79700
+ 1858n 0.79700 1858.5n 0.40300
+ 1908n 0.40300 1908.5n 0.46750
+ 1958n 0.46750 1958.5n 0.73250
+ 2008n 0.73250 2008.5n 0.71750
+ 2058n 0.71750 2058.5n 0.48250
+ 2108n 0.48250 2108.5n 0.53000
+ 2158n 0.53000 2158.5n 0.67000
+ 2208n 0.67000 2208.5n 0.65500
+ 2258n 0.65500 2258.5n 0.54500
+ 2308n 0.54500 2308.5n 0.59250
+ 2358n 0.59250 2358.5n 0.60750
+ 2408n 0.60750 2408.5n 0.78100)

* START IN POWER-DOWN
* The run starts from a cold supply (uic), because the operating point in power-down does not
* converge at ss_cold. Outputs and the CMFB sense node are preset to a rail, as after a long
* power-down with leakage. VBST and the pump's flying nodes are preset to VDD, where the park PMOS
* and the pump's NMOS hold them after a long power-down. From 0 V the booster does not reach its
* target within the wake-up count at ss_cold (see the design notes).
.ic v(voutp)=0 v(voutn)=0 v(xdut.xopamp.cmsense)=0
.ic v(xdut.vbst)={vdd} v(xdut.xboost.n1)={vdd} v(xdut.xboost.n2)={vdd}
* The internal node of each cap_cmim lies behind its series resistor, and with uic an unset
* node starts at 0 V, which emptied the tank and the flying capacitors at the first step.
.ic v(xdut.xboost.xct.1)={vdd} v(xdut.xboost.xcf1.1)={vdd} v(xdut.xboost.xcf2.1)={vdd}

* The sequencer runs as its synthesized netlist, because d_cosim can stop a run with a time
* reversal after ngspice rejects a step. TMAX is 0.4 ns: the busy edges set the step, and at 0.5 ns
* the ss_hot run stops with 'timestep too small' at a nearly balanced decision of the booster's
* regulation comparator (design notes, Sign-off run time). KLU with rshunt runs about 10% faster
* than the default solver and agrees with it within 30 uV on the residue.
.option method=gear klu rshunt=1e12
.tran 0.1n 2540n 0 0.4n uic
.control
set num_threads=1
save v(clk_s) v(en) v(pha) v(bank) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(voutp) v(voutn) v(vinp_s) v(vinn_s)
+ v(nextp) v(nextn) v(nexttp) v(nexttn) v(gnext) v(xdut.vbst)
+ v(vdd) v(vddd) v(vrefp) v(vrefn) v(vrlp) v(vrln) v(vcm) v(vcmi) v(ibias)
+ i(vvdd) i(vvddd) i(vrefp) i(vrefn) i(vrlp) i(vrln) i(vcm) i(vcmi) i(vibias)
run
let clk = v(clk_s)
let en = v(en)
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
let vbst = v(xdut.vbst)
let vcmout = (v(voutp) + v(voutn))/2
let vcm = v(vcm)
let power = -v(vdd)*i(vvdd) - v(vddd)*i(vvddd) - v(vrefp)*i(vrefp) - v(vrefn)*i(vrefn) - v(vrlp)*i(vrlp)
+ - v(vrln)*i(vrln) - v(vcm)*i(vcm) - v(vcmi)*i(vcmi) + v(ibias)*i(vibias)
let energy = integ(power)
linearize clk en pha bank d0 d1 d2 d3 d4 d5 vin vout vnext gnext vbst energy vcmout vcm
set wr_singlescale
set wr_vecnames
wrdata stage.txt clk en pha bank d0 d1 d2 d3 d4 d5 vin vout vnext gnext vbst energy vcmout vcm
.endc
.end
