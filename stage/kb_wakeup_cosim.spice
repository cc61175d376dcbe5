* kb_wakeup as its RTL, run by Icarus inside d_cosim. The deck defines the model kb_wakeup_rtl,
* because only there can the path of the compiled RTL follow the run folder.
.subckt kb_wakeup_cosim clk en run ready VDD VSS
Ain [clk en] [clk_d en_d] kb_wakeup_in
Aseq [clk_d en_d] [run_d ready_d] null kb_wakeup_rtl
Aout [run_d ready_d] [run ready] kb_wakeup_out
.model kb_wakeup_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
.model kb_wakeup_out dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p
.ends kb_wakeup_cosim
