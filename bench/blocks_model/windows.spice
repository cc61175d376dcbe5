kb_phases settling windows of hold and amplify, for the stage model
* CLK rises at 10 ns and every 50 ns after. RUN rises at 21 ns and READY 1 ns after the CLK rise
* at 110 ns. Bank X starts processing at the CLK rise at 260 ns and bank Y at 310 ns. The hold
* window runs from hld rising to hcs falling (CS floats), the amplify window from amp rising to
* the next CLK rise.

* SUPPLIES
* VDDD ramps up from zero with UIC because the operating point of the flops fails at
* ss_cold.
vddd vddd 0 pwl(0 0 5n {vddd})

* CLOCK AND SEQUENCER INPUTS THROUGH STDCELL DRIVERS
vclk clksrc 0 pulse(0 {vddd} 10n 100p 100p 24.9n 50n)
rclk clksrc clkin 50
xck1 clkb clkin vddd 0 sg13g2_inv_2
xck2 clk clkb vddd 0 sg13g2_inv_4
vrun runsrc 0 pwl(0 0 21n 0 21.1n {vddd})
vrdy rdysrc 0 pwl(0 0 111n 0 111.1n {vddd})
xrn run runsrc vddd 0 sg13g2_buf_1
xrd ready rdysrc vddd 0 sg13g2_buf_1

xdut clk run ready bank rstx rsty smpx smpy hldx hldy hcsx hcsy prcx prcy ampx ampy tx ty ext lat cm1 cm2 ckp strobe park ready_out vddd 0 kb_phases

* LOADS
* booster driver inputs 5 fF, kb_dacdrv gates 2 fF each, plus wire
cbank bank 0 20f
crstx rstx 0 10f
crsty rsty 0 10f
csmpx smpx 0 20f
csmpy smpy 0 20f
chldx hldx 0 10f
chldy hldy 0 10f
chcsx hcsx 0 10f
chcsy hcsy 0 10f
cprcx prcx 0 10f
cprcy prcy 0 10f
campx ampx 0 30f
campy ampy 0 30f
ctx tx 0 30f
cty ty 0 30f
cext ext 0 30f
clat lat 0 60f
ccm1 cm1 0 10f
ccm2 cm2 0 10f
cckp ckp 0 10f
cpark park 0 10f

.option method=gear
.tran 20p 365n 0 0.5n uic

.control
set num_threads=1
save v(vddd) v(clk) v(hldx) v(hldy) v(hcsx) v(hcsy) v(ampx) v(ampy)
run
let half = vecmax(v(vddd)) / 2
let ns = 1e9
meas tran hold_x_start when v(hldx)=$&half rise=1 from=255n
meas tran hold_x_end when v(hcsx)=$&half fall=1 from=265n
meas tran amp_x_start when v(ampx)=$&half rise=1 from=280n
meas tran amp_x_end when v(clk)=$&half rise=1 from=300n
meas tran hold_y_start when v(hldy)=$&half rise=1 from=305n
meas tran hold_y_end when v(hcsy)=$&half fall=1 from=315n
meas tran amp_y_start when v(ampy)=$&half rise=1 from=330n
meas tran amp_y_end when v(clk)=$&half rise=1 from=350n
let hx = (hold_x_end - hold_x_start)*ns
let ax = (amp_x_end - amp_x_start)*ns
let hy = (hold_y_end - hold_y_start)*ns
let ay = (amp_y_end - amp_y_start)*ns
echo "hold_window_x_ns = $&hx"
echo "hold_window_y_ns = $&hy"
echo "amp_window_x_ns = $&ax"
echo "amp_window_y_ns = $&ay"
.endc
.end
