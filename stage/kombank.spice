.subckt kombank VINP VINN VOUTP VOUTN VREFP VREFN VRLP VRLN VCM VCMI IBIAS CLK EN READY
+ D0 D1 D2 D3 D4 D5 BANK PHA VDD VDDD VSS

* INPUT BUFFERS
* CLK stops at the pin while EN is low, so that in power-down only this gate's input toggles. A
* clock edge cut short by EN rising reaches only the EN synchronizer, which is there for it.
Xenbuf eni EN VDDD VSS sg13g2_buf_1
Xclkgate clkg CLK eni VDDD VSS sg13g2_and2_1
Xclkbuf clki clkg VDDD VSS sg13g2_buf_4

* WAKE-UP SEQUENCER
* kb_wakeup is either the co-simulated RTL or its synthesized netlist, chosen by the bench.
Xseq clki eni run_raw ready_raw VDDD VSS kb_wakeup
Xrunbuf run run_raw VDDD VSS sg13g2_buf_2
Xrdybuf ready_core ready_raw VDDD VSS sg13g2_buf_2
Xpdinv pd run VDDD VSS sg13g2_inv_2

* PHASES
* kb_phases releases the op-amp's park on the edge that starts the first hold, and raises READY
* one period later.
Xphases clki run ready_core bank_core rstx rsty smpx smpy hldx hldy hcsx hcsy prcx prcy ampx ampy tx ty ext lat cm1 cm2 ckp
+ strobe park ready_pin VDDD VSS kb_phases

* SUB-ADC
Xladder VRLP VRLN pd t3 t5 t7 t9 t11 t13 VDD VSS kb_ladder
Xcomp1 VOUTP VOUTN t3 t13 lat pd op1 on1 q1 VDD VSS kb_comp
Xcomp2 VOUTP VOUTN t5 t11 lat pd op2 on2 q2 VDD VSS kb_comp
Xcomp3 VOUTP VOUTN t7 t9 lat pd op3 on3 q3 VDD VSS kb_comp
Xcomp4 VOUTP VOUTN t9 t7 lat pd op4 on4 q4 VDD VSS kb_comp
Xcomp5 VOUTP VOUTN t11 t5 lat pd op5 on5 q5 VDD VSS kb_comp
Xcomp6 VOUTP VOUTN t13 t3 lat pd op6 on6 q6 VDD VSS kb_comp

* DAC DECODE
Xdacdrv op1 op2 op3 op4 op5 op6 on1 on2 on3 on4 on5 on6
+ ampx ampy smpx smpy clki dpx1 dpx2 dpx3 dnx1 dnx2 dnx3 dzx1 dzx2 dzx3
+ dpy1 dpy2 dpy3 dny1 dny2 dny3 dzy1 dzy2 dzy3 pha_core VDDD VSS kb_dacdrv

* GATE BOOSTER
Xboost ckp strobe run rstx hldx prcx smpx dpx1 dpx2 dpx3 dnx1 dnx2 dnx3 dzx1 dzx2 dzx3 rsty hldy prcy smpy
+ dpy1 dpy2 dpy3 dny1 dny2 dny3 dzy1 dzy2 dzy3 cm1 cm2 hcsx hcsy VRLP rstx_b hldx_b prcx_b smpx_b
+ hldx_n prcx_n dpx1_n dpx2_n dpx3_n dnx1_n dnx2_n dnx3_n dpx1_v dpx2_v dpx3_v dnx1_v dnx2_v dnx3_v
+ dzx1_b dzx2_b dzx3_b rsty_b hldy_b prcy_b smpy_b hldy_n prcy_n dpy1_n dpy2_n dpy3_n dny1_n dny2_n
+ dny3_n dpy1_v dpy2_v dpy3_v dny1_v dny2_v dny3_v dzy1_b dzy2_b dzy3_b cm1_b cm2_b hcsx_b hcsy_b
+ vbst VDD VSS kb_boost

* INPUT SWITCHES
Xbootxp VINP bcsxp smpx VDD VSS kb_bootsw
Xbootxn VINN bcsxn smpx VDD VSS kb_bootsw
Xbootyp VINP bcsyp smpy VDD VSS kb_bootsw
Xbootyn VINN bcsyn smpy VDD VSS kb_bootsw

* BANKS
Xbanks bcsxp bcsxn bcsyp bcsyn sxp sxn syp syn VOUTP VOUTN VREFP VREFN VCM VCMI rstx_b hldx_b prcx_b
+ smpx_b hldx_n prcx_n dpx1_n dpx2_n dpx3_n dnx1_n dnx2_n dnx3_n dpx1_v dpx2_v dpx3_v dnx1_v dnx2_v
+ dnx3_v dzx1_b dzx2_b dzx3_b rsty_b hldy_b prcy_b smpy_b hldy_n prcy_n dpy1_n dpy2_n dpy3_n dny1_n
+ dny2_n dny3_n dpy1_v dpy2_v dpy3_v dny1_v dny2_v dny3_v dzy1_b dzy2_b dzy3_b hcsx_b hcsy_b VDD VSS
+ kb_banks

* REFERENCE DECOUPLING
* 10 pF on each DAC reference pin carries the DAC units' charge at every amplify start. Without it
* vrefp had a time constant of about 10 ps behind the bench's 10 ohm, and the ss_cold stage run
* stopped with 'timestep too small' there.
XCrefp VREFP VSS cap_cmim w=81.6u l=81.6u
XCrefn VREFN VSS cap_cmim w=81.6u l=81.6u

* OP-AMP
Xopamp sxp sxn syp syn VOUTP VOUTN VCM VCMI IBIAS tx ty ext pd park cm1_b cm2_b VDD VSS kb_opamp

* OUTPUT BUFFERS
Xdbuf0 D0 q1 VDDD VSS sg13g2_buf_2
Xdbuf1 D1 q2 VDDD VSS sg13g2_buf_2
Xdbuf2 D2 q3 VDDD VSS sg13g2_buf_2
Xdbuf3 D3 q4 VDDD VSS sg13g2_buf_2
Xdbuf4 D4 q5 VDDD VSS sg13g2_buf_2
Xdbuf5 D5 q6 VDDD VSS sg13g2_buf_2
Xbankbuf BANK bank_core VDDD VSS sg13g2_buf_2
Xphabuf PHA pha_core VDDD VSS sg13g2_buf_4
Xreadybuf READY ready_pin VDDD VSS sg13g2_buf_2

* WIRE LOADS BETWEEN BLOCKS
* Estimates until the stage is drawn.
Cw_sxp sxp VSS 30f
Cw_sxn sxn VSS 30f
Cw_syp syp VSS 30f
Cw_syn syn VSS 30f
Cw_outp VOUTP VSS 100f
Cw_outn VOUTN VSS 100f
Cw_bcsxp bcsxp VSS 30f
Cw_bcsxn bcsxn VSS 30f
Cw_bcsyp bcsyp VSS 30f
Cw_bcsyn bcsyn VSS 30f
Cw_rstx_b rstx_b VSS 20f
Cw_hldx_b hldx_b VSS 20f
Cw_prcx_b prcx_b VSS 20f
Cw_prcx_n prcx_n VSS 20f
Cw_hldx_n hldx_n VSS 20f
Cw_smpx_b smpx_b VSS 20f
Cw_dpx1_n dpx1_n VSS 20f
Cw_dpx1_v dpx1_v VSS 20f
Cw_dpx2_n dpx2_n VSS 20f
Cw_dpx2_v dpx2_v VSS 20f
Cw_dpx3_n dpx3_n VSS 20f
Cw_dpx3_v dpx3_v VSS 20f
Cw_dnx1_n dnx1_n VSS 20f
Cw_dnx1_v dnx1_v VSS 20f
Cw_dnx2_n dnx2_n VSS 20f
Cw_dnx2_v dnx2_v VSS 20f
Cw_dnx3_n dnx3_n VSS 20f
Cw_dnx3_v dnx3_v VSS 20f
Cw_dzx1_b dzx1_b VSS 20f
Cw_dzx2_b dzx2_b VSS 20f
Cw_dzx3_b dzx3_b VSS 20f
Cw_rsty_b rsty_b VSS 20f
Cw_hldy_b hldy_b VSS 20f
Cw_prcy_b prcy_b VSS 20f
Cw_prcy_n prcy_n VSS 20f
Cw_hldy_n hldy_n VSS 20f
Cw_smpy_b smpy_b VSS 20f
Cw_dpy1_n dpy1_n VSS 20f
Cw_dpy1_v dpy1_v VSS 20f
Cw_dpy2_n dpy2_n VSS 20f
Cw_dpy2_v dpy2_v VSS 20f
Cw_dpy3_n dpy3_n VSS 20f
Cw_dpy3_v dpy3_v VSS 20f
Cw_dny1_n dny1_n VSS 20f
Cw_dny1_v dny1_v VSS 20f
Cw_dny2_n dny2_n VSS 20f
Cw_dny2_v dny2_v VSS 20f
Cw_dny3_n dny3_n VSS 20f
Cw_dny3_v dny3_v VSS 20f
Cw_dzy1_b dzy1_b VSS 20f
Cw_dzy2_b dzy2_b VSS 20f
Cw_dzy3_b dzy3_b VSS 20f
Cw_cm1_b cm1_b VSS 20f
Cw_cm2_b cm2_b VSS 20f
Cw_hcsx_b hcsx_b VSS 20f
Cw_hcsy_b hcsy_b VSS 20f
Cw_rstx rstx VSS 10f
Cw_rsty rsty VSS 10f
Cw_smpx smpx VSS 10f
Cw_smpy smpy VSS 10f
Cw_hldx hldx VSS 10f
Cw_hldy hldy VSS 10f
Cw_hcsx hcsx VSS 10f
Cw_hcsy hcsy VSS 10f
Cw_prcx prcx VSS 10f
Cw_prcy prcy VSS 10f
Cw_ampx ampx VSS 10f
Cw_ampy ampy VSS 10f
Cw_tx tx VSS 10f
Cw_ty ty VSS 10f
Cw_ext ext VSS 10f
Cw_lat lat VSS 10f
Cw_cm1 cm1 VSS 10f
Cw_cm2 cm2 VSS 10f
Cw_ckp ckp VSS 10f
Cw_strobe strobe VSS 10f
Cw_pd pd VSS 10f
Cw_park park VSS 10f
Cw_run run VSS 10f
Cw_ready ready_core VSS 10f
Cw_ready_pin ready_pin VSS 10f
Cw_op1 op1 VSS 5f
Cw_on1 on1 VSS 5f
Cw_op2 op2 VSS 5f
Cw_on2 on2 VSS 5f
Cw_op3 op3 VSS 5f
Cw_on3 on3 VSS 5f
Cw_op4 op4 VSS 5f
Cw_on4 on4 VSS 5f
Cw_op5 op5 VSS 5f
Cw_on5 on5 VSS 5f
Cw_op6 op6 VSS 5f
Cw_on6 on6 VSS 5f
Cw_dpx1 dpx1 VSS 5f
Cw_dpx2 dpx2 VSS 5f
Cw_dpx3 dpx3 VSS 5f
Cw_dnx1 dnx1 VSS 5f
Cw_dnx2 dnx2 VSS 5f
Cw_dnx3 dnx3 VSS 5f
Cw_dzx1 dzx1 VSS 5f
Cw_dzx2 dzx2 VSS 5f
Cw_dzx3 dzx3 VSS 5f
Cw_dpy1 dpy1 VSS 5f
Cw_dpy2 dpy2 VSS 5f
Cw_dpy3 dpy3 VSS 5f
Cw_dny1 dny1 VSS 5f
Cw_dny2 dny2 VSS 5f
Cw_dny3 dny3 VSS 5f
Cw_dzy1 dzy1 VSS 5f
Cw_dzy2 dzy2 VSS 5f
Cw_dzy3 dzy3 VSS 5f
Cw_t3 t3 VSS 10f
Cw_t5 t5 VSS 10f
Cw_t7 t7 VSS 10f
Cw_t9 t9 VSS 10f
Cw_t11 t11 VSS 10f
Cw_t13 t13 VSS 10f
.ends kombank
