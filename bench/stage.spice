kombank stage: wake-up from power-down, then 32 levels that cover every code
.include stage/kombank.spice
.include stage/kb_wakeup_cosim.spice
.model kb_wakeup_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kb_wakeup.vvp"] delay=10p

.param ten=100n

.include bench/harness.spice

Ven en 0 pwl(0 0 {ten} 0 {ten+100p} {vddd})

* LINE
* Each level is held across one clock rise and changes 2 ns after it, so the bank that starts
* sampling then tracks it for the rest of the period.
Vinp vinp_s 0 pwl(
+ 0 0.40645
+ 2n 0.40645 2.5n 0.84000
+ 52n 0.84000 52.5n 0.36000
+ 102n 0.36000 102.5n 0.82452
+ 152n 0.82452 152.5n 0.37548
+ 202n 0.37548 202.5n 0.43742
+ 252n 0.43742 252.5n 0.76258
+ 302n 0.76258 302.5n 0.49935
+ 352n 0.49935 352.5n 0.70065
+ 402n 0.70065 402.5n 0.56129
+ 452n 0.56129 452.5n 0.63871
+ 502n 0.63871 502.5n 0.62323
+ 552n 0.62323 552.5n 0.57677
+ 602n 0.57677 602.5n 0.68516
+ 652n 0.68516 652.5n 0.51484
+ 702n 0.51484 702.5n 0.74710
+ 752n 0.74710 752.5n 0.45290
+ 802n 0.45290 802.5n 0.80903
+ 852n 0.80903 852.5n 0.39097
+ 902n 0.39097 902.5n 0.42194
+ 952n 0.42194 952.5n 0.77806
+ 1002n 0.77806 1002.5n 0.48387
+ 1052n 0.48387 1052.5n 0.71613
+ 1102n 0.71613 1102.5n 0.54581
+ 1152n 0.54581 1152.5n 0.65419
+ 1202n 0.65419 1202.5n 0.60774
+ 1252n 0.60774 1252.5n 0.59226
+ 1302n 0.59226 1302.5n 0.66968
+ 1352n 0.66968 1352.5n 0.53032
+ 1402n 0.53032 1402.5n 0.73161
+ 1452n 0.73161 1452.5n 0.46839
+ 1502n 0.46839 1502.5n 0.79355
+ 1552n 0.79355 1552.5n 0.40645
+ 1600n 0.40645) r=0
Vinn vinn_s 0 pwl(
+ 0 0.79355
+ 2n 0.79355 2.5n 0.36000
+ 52n 0.36000 52.5n 0.84000
+ 102n 0.84000 102.5n 0.37548
+ 152n 0.37548 152.5n 0.82452
+ 202n 0.82452 202.5n 0.76258
+ 252n 0.76258 252.5n 0.43742
+ 302n 0.43742 302.5n 0.70065
+ 352n 0.70065 352.5n 0.49935
+ 402n 0.49935 402.5n 0.63871
+ 452n 0.63871 452.5n 0.56129
+ 502n 0.56129 502.5n 0.57677
+ 552n 0.57677 552.5n 0.62323
+ 602n 0.62323 602.5n 0.51484
+ 652n 0.51484 652.5n 0.68516
+ 702n 0.68516 702.5n 0.45290
+ 752n 0.45290 752.5n 0.74710
+ 802n 0.74710 802.5n 0.39097
+ 852n 0.39097 852.5n 0.80903
+ 902n 0.80903 902.5n 0.77806
+ 952n 0.77806 952.5n 0.42194
+ 1002n 0.42194 1002.5n 0.71613
+ 1052n 0.71613 1052.5n 0.48387
+ 1102n 0.48387 1102.5n 0.65419
+ 1152n 0.65419 1152.5n 0.54581
+ 1202n 0.54581 1202.5n 0.59226
+ 1252n 0.59226 1252.5n 0.60774
+ 1302n 0.60774 1302.5n 0.53032
+ 1352n 0.53032 1352.5n 0.66968
+ 1402n 0.66968 1402.5n 0.46839
+ 1452n 0.46839 1452.5n 0.73161
+ 1502n 0.73161 1502.5n 0.40645
+ 1552n 0.40645 1552.5n 0.79355
+ 1600n 0.79355) r=0

* START IN POWER-DOWN
* The run starts from a cold supply (uic), because the operating point in power-down does not
* converge at ss_cold. Outputs and the CMFB sense node are preset to a rail, as after a long
* power-down with leakage.
.ic v(voutp)=0 v(voutn)=0 v(xdut.xopamp.cmsense)=0

.option method=gear xtrtol=7
.tran 0.1n 3700n uic
.control
set num_threads=1
save v(clk_s) v(en) v(pha) v(bank) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(voutp) v(voutn) v(vinp_s) v(vinn_s)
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
let power = -v(vdd)*i(vvdd) - v(vddd)*i(vvddd) - v(vrefp)*i(vrefp) - v(vrefn)*i(vrefn) - v(vrlp)*i(vrlp)
+ - v(vrln)*i(vrln) - v(vcm)*i(vcm) - v(vcmi)*i(vcmi) + v(ibias)*i(vibias)
let energy = integ(power)
linearize clk en pha bank d0 d1 d2 d3 d4 d5 vin vout energy
set wr_singlescale
set wr_vecnames
wrdata stage.txt clk en pha bank d0 d1 d2 d3 d4 d5 vin vout energy
.endc
.end
