kb_wakeup synthesized netlist: wake-up count and power-down current with the clock running
.include build/seq/kb_wakeup_syn.spice
Vdd vddd 0 {vddd}
Vclk clk 0 pulse(0 {vddd} 0 100p 100p 24.9n 50n)
Ven en 0 pwl(0 0 110n 0 110.1n {vddd} 1200n {vddd} 1200.1n 0)
X1 clk en run ready vddd 0 kb_wakeup
.option method=gear reltol=1e-4
.tran 0.1n 2000n
.control
set num_threads=1
run
meas tran t_run when v(run)={vddd/2} rise=1
meas tran t_ready when v(ready)={vddd/2} rise=1
meas tran t_down when v(ready)={vddd/2} fall=1
meas tran i_pd avg i(Vdd) from=1500n to=2000n
let ready_cycles = (t_ready - t_run)/50n
let i_pd_na = -i_pd*1e9
echo "ready_cycles = $&ready_cycles"
echo "pd_current_na = $&i_pd_na"
.endc
.end
