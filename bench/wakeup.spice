kombank sequencer: the RTL under d_cosim beside its synthesized netlist
.include stage/kb_wakeup_cosim.spice
.include build/seq/kb_wakeup_syn.spice
.model kb_wakeup_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kb_wakeup.vvp"] delay=10p

* SUPPLY AND INPUTS
* EN wakes the stage, drops after READY, comes back between two clock edges, and drops again in
* the middle of the wake-up count.
Vvddd vddd 0 {vddd}
Vclk clk_s 0 pulse(0 {vddd} 0 100p 100p 24.9n 50n)
Rclk clk_s clk 50
Ven en_s 0 pwl(0 0 10n 0 10.1n {vddd} 1010n {vddd} 1010.1n 0 1137n 0 1137.1n {vddd}
+ 1420n {vddd} 1420.1n 0 1443n 0 1443.1n {vddd})

* INPUT BUFFERS OF THE STAGE
Xclkbuf clki clk vddd 0 sg13g2_buf_4
Xenbuf eni en_s vddd 0 sg13g2_buf_1

* BOTH VIEWS
Xrtl clki eni run_rtl ready_rtl vddd 0 kb_wakeup_cosim
Xsyn clki eni run_syn ready_syn vddd 0 kb_wakeup

* LOADS
Xrunbuf run_l run_syn vddd 0 sg13g2_buf_2
Xrdybuf ready_l ready_syn vddd 0 sg13g2_buf_2

.option method=gear
.tran 0.1n 2300n 0 0.5n
.control
set num_threads=1
run
let half = vecmax(v(vddd)) / 2
let samples = 0
let mismatches = 0
let missing = 0
let ready_rises = 0
let k = 0
while k < 46
  let t = k * 50n + 25n
  foreach view rtl syn
    let level_run_$view = -1
    let level_ready_$view = -1
    meas tran level_run_$view find v(run_$view) at=$&t
    meas tran level_ready_$view find v(ready_$view) at=$&t
  end
  if level_run_rtl < -0.5 | level_run_syn < -0.5 | level_ready_rtl < -0.5 | level_ready_syn < -0.5
    let missing = missing + 1
  end
  if (level_run_rtl > half) <> (level_run_syn > half)
    let mismatches = mismatches + 1
  end
  if (level_ready_rtl > half) <> (level_ready_syn > half)
    let mismatches = mismatches + 1
  end
  let samples = samples + 1
  let k = k + 1
end
let failures = mismatches + missing
meas tran ready_first when v(ready_syn)=$&half rise=1
meas tran run_first when v(run_syn)=$&half rise=1
let ready_cycles = (ready_first - run_first) / 50n
echo "cosim_mismatches = $&failures"
echo "ready_cycles = $&ready_cycles"
.endc
.end
