kombank bank matching: two levels for each bank inside code 0, after wake-up
.include stage/kombank.spice
.include stage/kb_wakeup_cosim.spice
.model kb_wakeup_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kb_wakeup.vvp"] delay=10p


.include bench/harness.spice

Ven en 0 pwl(0 0 10n 0 10.1n {vddd})

* LINE
* -30 mV for two periods (one for each bank), then +30 mV for two, so that every bank sees both
* levels. Both stay 32 mV inside the code-0 thresholds, about three comparator sigmas.
Vinp vinp_s 0 pwl(0 0.615 2n 0.615 2.5n 0.585 102n 0.585 102.5n 0.615 202n 0.615) r=2n
Vinn vinn_s 0 pwl(0 0.585 2n 0.585 2.5n 0.615 102n 0.615 102.5n 0.585 202n 0.585) r=2n

.option method=gear xtrtol=7
.tran 0.1n 1000n
.control
set num_threads=1
save v(clk_s) v(en) v(pha) v(bank) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(voutp) v(voutn) v(vinp_s) v(vinn_s)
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
linearize clk en pha bank d0 d1 d2 d3 d4 d5 vin vout
set wr_singlescale
set wr_vecnames
wrdata mismatch.txt clk en pha bank d0 d1 d2 d3 d4 d5 vin vout
.endc
.end
