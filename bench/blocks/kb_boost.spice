kb_boost start-up, ripple and driver delays
.option method=gear reltol=1e-4 rshunt=1e12

* The run starts with UIC, because the operating point of the sg13g2 flops fails at ss_cold.
* VBST and the pump's flying nodes start at VDD, where the park PMOS and the pump's NMOS hold
* them after a long power-down.
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vrlp vrlp_s 0 0.85
Rrlp vrlp_s vrlp 10
.ic v(vbst)={vdd} v(xboost.n1)={vdd} v(xboost.n2)={vdd}
* also the internal node of each cap_cmim, behind its series resistor
.ic v(xboost.xct.1)={vdd} v(xboost.xcf1.1)={vdd} v(xboost.xcf2.1)={vdd}

* PHASES
* Power-down until 50 ns, reset state with the banks parked until 600 ns,
* conversions until 1.1 us, then power-down again.
* Codes alternate between +3 and -3 on each bank.
Vrstx srstx 0 PWL(0 {vddd} 600.1n {vddd} 600.2n 0 650.6n 0 650.7n {vddd} 700.1n {vddd} 700.2n 0 750.6n 0 750.7n {vddd} 800.1n {vddd} 800.2n 0 850.6n 0 850.7n {vddd} 900.1n {vddd} 900.2n 0 950.6n 0 950.7n {vddd} 1000.1n {vddd} 1000.2n 0 1101n 0 1101.1n {vddd} 1500n {vddd} 1500.1n 0)
Vhldx shldx 0 PWL(0 0 600.6n 0 600.7n {vddd} 625.3n {vddd} 625.4n 0 700.6n 0 700.7n {vddd} 725.3n {vddd} 725.4n 0 800.6n 0 800.7n {vddd} 825.3n {vddd} 825.4n 0 900.6n 0 900.7n {vddd} 925.3n {vddd} 925.4n 0 1000.6n 0 1000.7n {vddd} 1025.3n {vddd} 1025.4n 0)
Vhcsx shcsx 0 PWL(0 0 600.6n 0 600.7n {vddd} 625n {vddd} 625.1n 0 700.6n 0 700.7n {vddd} 725n {vddd} 725.1n 0 800.6n 0 800.7n {vddd} 825n {vddd} 825.1n 0 900.6n 0 900.7n {vddd} 925n {vddd} 925.1n 0 1000.6n 0 1000.7n {vddd} 1025n {vddd} 1025.1n 0)
Vprcx sprcx 0 PWL(0 0 600.6n 0 600.7n {vddd} 650.3n {vddd} 650.4n 0 700.6n 0 700.7n {vddd} 750.3n {vddd} 750.4n 0 800.6n 0 800.7n {vddd} 850.3n {vddd} 850.4n 0 900.6n 0 900.7n {vddd} 950.3n {vddd} 950.4n 0 1000.6n 0 1000.7n {vddd} 1050.3n {vddd} 1050.4n 0)
Vsmpx ssmpx 0 PWL(0 0 51n 0 51.1n {vddd} 600.25n {vddd} 600.35n 0 650.6n 0 650.7n {vddd} 700.25n {vddd} 700.35n 0 750.6n 0 750.7n {vddd} 800.25n {vddd} 800.35n 0 850.6n 0 850.7n {vddd} 900.25n {vddd} 900.35n 0 950.6n 0 950.7n {vddd} 1000.25n {vddd} 1000.35n 0)
Vdpx1 sdpx1 0 PWL(0 0 627n 0 627.1n {vddd} 650.1n {vddd} 650.2n 0 827n 0 827.1n {vddd} 850.1n {vddd} 850.2n 0 1027n 0 1027.1n {vddd} 1050.1n {vddd} 1050.2n 0)
Vdpx2 sdpx2 0 PWL(0 0 627n 0 627.1n {vddd} 650.1n {vddd} 650.2n 0 827n 0 827.1n {vddd} 850.1n {vddd} 850.2n 0 1027n 0 1027.1n {vddd} 1050.1n {vddd} 1050.2n 0)
Vdpx3 sdpx3 0 PWL(0 0 627n 0 627.1n {vddd} 650.1n {vddd} 650.2n 0 827n 0 827.1n {vddd} 850.1n {vddd} 850.2n 0 1027n 0 1027.1n {vddd} 1050.1n {vddd} 1050.2n 0)
Vdnx1 sdnx1 0 PWL(0 0 727n 0 727.1n {vddd} 750.1n {vddd} 750.2n 0 927n 0 927.1n {vddd} 950.1n {vddd} 950.2n 0)
Vdnx2 sdnx2 0 PWL(0 0 727n 0 727.1n {vddd} 750.1n {vddd} 750.2n 0 927n 0 927.1n {vddd} 950.1n {vddd} 950.2n 0)
Vdnx3 sdnx3 0 PWL(0 0 727n 0 727.1n {vddd} 750.1n {vddd} 750.2n 0 927n 0 927.1n {vddd} 950.1n {vddd} 950.2n 0)
Vdzx1 sdzx1 0 PWL(0 0 51n 0 51.1n {vddd} 600.25n {vddd} 600.35n 0 650.6n 0 650.7n {vddd} 700.25n {vddd} 700.35n 0 750.6n 0 750.7n {vddd} 800.25n {vddd} 800.35n 0 850.6n 0 850.7n {vddd} 900.25n {vddd} 900.35n 0 950.6n 0 950.7n {vddd} 1000.25n {vddd} 1000.35n 0)
Vdzx2 sdzx2 0 PWL(0 0 51n 0 51.1n {vddd} 600.25n {vddd} 600.35n 0 650.6n 0 650.7n {vddd} 700.25n {vddd} 700.35n 0 750.6n 0 750.7n {vddd} 800.25n {vddd} 800.35n 0 850.6n 0 850.7n {vddd} 900.25n {vddd} 900.35n 0 950.6n 0 950.7n {vddd} 1000.25n {vddd} 1000.35n 0)
Vdzx3 sdzx3 0 PWL(0 0 51n 0 51.1n {vddd} 600.25n {vddd} 600.35n 0 650.6n 0 650.7n {vddd} 700.25n {vddd} 700.35n 0 750.6n 0 750.7n {vddd} 800.25n {vddd} 800.35n 0 850.6n 0 850.7n {vddd} 900.25n {vddd} 900.35n 0 950.6n 0 950.7n {vddd} 1000.25n {vddd} 1000.35n 0)
Vrsty srsty 0 PWL(0 {vddd} 650.1n {vddd} 650.2n 0 700.6n 0 700.7n {vddd} 750.1n {vddd} 750.2n 0 800.6n 0 800.7n {vddd} 850.1n {vddd} 850.2n 0 900.6n 0 900.7n {vddd} 950.1n {vddd} 950.2n 0 1000.6n 0 1000.7n {vddd} 1050.1n {vddd} 1050.2n 0 1101n 0 1101.1n {vddd} 1500n {vddd} 1500.1n 0)
Vhldy shldy 0 PWL(0 0 650.6n 0 650.7n {vddd} 675.3n {vddd} 675.4n 0 750.6n 0 750.7n {vddd} 775.3n {vddd} 775.4n 0 850.6n 0 850.7n {vddd} 875.3n {vddd} 875.4n 0 950.6n 0 950.7n {vddd} 975.3n {vddd} 975.4n 0 1050.6n 0 1050.7n {vddd} 1075.3n {vddd} 1075.4n 0)
Vhcsy shcsy 0 PWL(0 0 650.6n 0 650.7n {vddd} 675n {vddd} 675.1n 0 750.6n 0 750.7n {vddd} 775n {vddd} 775.1n 0 850.6n 0 850.7n {vddd} 875n {vddd} 875.1n 0 950.6n 0 950.7n {vddd} 975n {vddd} 975.1n 0 1050.6n 0 1050.7n {vddd} 1075n {vddd} 1075.1n 0)
Vprcy sprcy 0 PWL(0 0 650.6n 0 650.7n {vddd} 700.3n {vddd} 700.4n 0 750.6n 0 750.7n {vddd} 800.3n {vddd} 800.4n 0 850.6n 0 850.7n {vddd} 900.3n {vddd} 900.4n 0 950.6n 0 950.7n {vddd} 1000.3n {vddd} 1000.4n 0 1050.6n 0 1050.7n {vddd} 1100.3n {vddd} 1100.4n 0)
Vsmpy ssmpy 0 PWL(0 0 51n 0 51.1n {vddd} 650.25n {vddd} 650.35n 0 700.6n 0 700.7n {vddd} 750.25n {vddd} 750.35n 0 800.6n 0 800.7n {vddd} 850.25n {vddd} 850.35n 0 900.6n 0 900.7n {vddd} 950.25n {vddd} 950.35n 0 1000.6n 0 1000.7n {vddd} 1050.25n {vddd} 1050.35n 0)
Vdpy1 sdpy1 0 PWL(0 0 677n 0 677.1n {vddd} 700.1n {vddd} 700.2n 0 877n 0 877.1n {vddd} 900.1n {vddd} 900.2n 0 1077n 0 1077.1n {vddd} 1100.1n {vddd} 1100.2n 0)
Vdpy2 sdpy2 0 PWL(0 0 677n 0 677.1n {vddd} 700.1n {vddd} 700.2n 0 877n 0 877.1n {vddd} 900.1n {vddd} 900.2n 0 1077n 0 1077.1n {vddd} 1100.1n {vddd} 1100.2n 0)
Vdpy3 sdpy3 0 PWL(0 0 677n 0 677.1n {vddd} 700.1n {vddd} 700.2n 0 877n 0 877.1n {vddd} 900.1n {vddd} 900.2n 0 1077n 0 1077.1n {vddd} 1100.1n {vddd} 1100.2n 0)
Vdny1 sdny1 0 PWL(0 0 777n 0 777.1n {vddd} 800.1n {vddd} 800.2n 0 977n 0 977.1n {vddd} 1000.1n {vddd} 1000.2n 0)
Vdny2 sdny2 0 PWL(0 0 777n 0 777.1n {vddd} 800.1n {vddd} 800.2n 0 977n 0 977.1n {vddd} 1000.1n {vddd} 1000.2n 0)
Vdny3 sdny3 0 PWL(0 0 777n 0 777.1n {vddd} 800.1n {vddd} 800.2n 0 977n 0 977.1n {vddd} 1000.1n {vddd} 1000.2n 0)
Vdzy1 sdzy1 0 PWL(0 0 51n 0 51.1n {vddd} 650.25n {vddd} 650.35n 0 700.6n 0 700.7n {vddd} 750.25n {vddd} 750.35n 0 800.6n 0 800.7n {vddd} 850.25n {vddd} 850.35n 0 900.6n 0 900.7n {vddd} 950.25n {vddd} 950.35n 0 1000.6n 0 1000.7n {vddd} 1050.25n {vddd} 1050.35n 0)
Vdzy2 sdzy2 0 PWL(0 0 51n 0 51.1n {vddd} 650.25n {vddd} 650.35n 0 700.6n 0 700.7n {vddd} 750.25n {vddd} 750.35n 0 800.6n 0 800.7n {vddd} 850.25n {vddd} 850.35n 0 900.6n 0 900.7n {vddd} 950.25n {vddd} 950.35n 0 1000.6n 0 1000.7n {vddd} 1050.25n {vddd} 1050.35n 0)
Vdzy3 sdzy3 0 PWL(0 0 51n 0 51.1n {vddd} 650.25n {vddd} 650.35n 0 700.6n 0 700.7n {vddd} 750.25n {vddd} 750.35n 0 800.6n 0 800.7n {vddd} 850.25n {vddd} 850.35n 0 900.6n 0 900.7n {vddd} 950.25n {vddd} 950.35n 0 1000.6n 0 1000.7n {vddd} 1050.25n {vddd} 1050.35n 0)
Vcm1 scm1 0 PWL(0 0 50.3n 0 50.4n {vddd} 74.7n {vddd} 74.8n 0 100.3n 0 100.4n {vddd} 124.7n {vddd} 124.8n 0 150.3n 0 150.4n {vddd} 174.7n {vddd} 174.8n 0 200.3n 0 200.4n {vddd} 224.7n {vddd} 224.8n 0 250.3n 0 250.4n {vddd} 274.7n {vddd} 274.8n 0 300.3n 0 300.4n {vddd} 324.7n {vddd} 324.8n 0 350.3n 0 350.4n {vddd} 374.7n {vddd} 374.8n 0 400.3n 0 400.4n {vddd} 424.7n {vddd} 424.8n 0 450.3n 0 450.4n {vddd} 474.7n {vddd} 474.8n 0 500.3n 0 500.4n {vddd} 524.7n {vddd} 524.8n 0 550.3n 0 550.4n {vddd} 574.7n {vddd} 574.8n 0 600.3n 0 600.4n {vddd} 624.7n {vddd} 624.8n 0 650.3n 0 650.4n {vddd} 674.7n {vddd} 674.8n 0 700.3n 0 700.4n {vddd} 724.7n {vddd} 724.8n 0 750.3n 0 750.4n {vddd} 774.7n {vddd} 774.8n 0 800.3n 0 800.4n {vddd} 824.7n {vddd} 824.8n 0 850.3n 0 850.4n {vddd} 874.7n {vddd} 874.8n 0 900.3n 0 900.4n {vddd} 924.7n {vddd} 924.8n 0 950.3n 0 950.4n {vddd} 974.7n {vddd} 974.8n 0 1000.3n 0 1000.4n {vddd} 1024.7n {vddd} 1024.8n 0 1050.3n 0 1050.4n {vddd} 1074.7n {vddd} 1074.8n 0)
Vcm2 scm2 0 PWL(0 0 75.3n 0 75.4n {vddd} 99.7n {vddd} 99.8n 0 125.3n 0 125.4n {vddd} 149.7n {vddd} 149.8n 0 175.3n 0 175.4n {vddd} 199.7n {vddd} 199.8n 0 225.3n 0 225.4n {vddd} 249.7n {vddd} 249.8n 0 275.3n 0 275.4n {vddd} 299.7n {vddd} 299.8n 0 325.3n 0 325.4n {vddd} 349.7n {vddd} 349.8n 0 375.3n 0 375.4n {vddd} 399.7n {vddd} 399.8n 0 425.3n 0 425.4n {vddd} 449.7n {vddd} 449.8n 0 475.3n 0 475.4n {vddd} 499.7n {vddd} 499.8n 0 525.3n 0 525.4n {vddd} 549.7n {vddd} 549.8n 0 575.3n 0 575.4n {vddd} 599.7n {vddd} 599.8n 0 625.3n 0 625.4n {vddd} 649.7n {vddd} 649.8n 0 675.3n 0 675.4n {vddd} 699.7n {vddd} 699.8n 0 725.3n 0 725.4n {vddd} 749.7n {vddd} 749.8n 0 775.3n 0 775.4n {vddd} 799.7n {vddd} 799.8n 0 825.3n 0 825.4n {vddd} 849.7n {vddd} 849.8n 0 875.3n 0 875.4n {vddd} 899.7n {vddd} 899.8n 0 925.3n 0 925.4n {vddd} 949.7n {vddd} 949.8n 0 975.3n 0 975.4n {vddd} 999.7n {vddd} 999.8n 0 1025.3n 0 1025.4n {vddd} 1049.7n {vddd} 1049.8n 0 1075.3n 0 1075.4n {vddd} 1099.7n {vddd} 1099.8n 0)
Vrun srun 0 PWL(0 0 50n 0 50.1n {vddd} 1100n {vddd} 1100.1n 0)

* PUMP CLOCK AND STROBE FROM KB_PHASES
* CLK rises 2 ns ahead of every step of the phase sources, which then move 2.1 to 2.7 ns after
* CLK as in the stage. kb_phases stays in reset, and its first gated edge is the CLK rise at
* 98 ns, one period after RUN, as in the stage.
Vclk sclk 0 pulse(0 {vddd} 48n 100p 100p 24.9n 50n)
Xbclk clk sclk vddd 0 sg13g2_buf_4
Xphases clk run 0 ph_bank ph_rstx ph_rsty ph_smpx ph_smpy ph_hldx ph_hldy ph_hcsx ph_hcsy ph_prcx
+ ph_prcy ph_ampx ph_ampy ph_tx ph_ty ph_ext ph_lat ph_cm1 ph_cm2 ckp strobe ph_park ph_ready vddd 0
+ kb_phases
Clckp ckp 0 10f
Clstrobe strobe 0 10f

* INPUT BUFFERS AS IN THE PHASE LOGIC
Xbrstx rstx srstx vddd 0 sg13g2_buf_1
Xbhldx hldx shldx vddd 0 sg13g2_buf_1
Xbprcx prcx sprcx vddd 0 sg13g2_buf_1
Xbsmpx smpx ssmpx vddd 0 sg13g2_buf_1
Xbdpx1 dpx1 sdpx1 vddd 0 sg13g2_buf_1
Xbdpx2 dpx2 sdpx2 vddd 0 sg13g2_buf_1
Xbdpx3 dpx3 sdpx3 vddd 0 sg13g2_buf_1
Xbdnx1 dnx1 sdnx1 vddd 0 sg13g2_buf_1
Xbdnx2 dnx2 sdnx2 vddd 0 sg13g2_buf_1
Xbdnx3 dnx3 sdnx3 vddd 0 sg13g2_buf_1
Xbdzx1 dzx1 sdzx1 vddd 0 sg13g2_buf_1
Xbdzx2 dzx2 sdzx2 vddd 0 sg13g2_buf_1
Xbdzx3 dzx3 sdzx3 vddd 0 sg13g2_buf_1
Xbrsty rsty srsty vddd 0 sg13g2_buf_1
Xbhldy hldy shldy vddd 0 sg13g2_buf_1
Xbprcy prcy sprcy vddd 0 sg13g2_buf_1
Xbsmpy smpy ssmpy vddd 0 sg13g2_buf_1
Xbdpy1 dpy1 sdpy1 vddd 0 sg13g2_buf_1
Xbdpy2 dpy2 sdpy2 vddd 0 sg13g2_buf_1
Xbdpy3 dpy3 sdpy3 vddd 0 sg13g2_buf_1
Xbdny1 dny1 sdny1 vddd 0 sg13g2_buf_1
Xbdny2 dny2 sdny2 vddd 0 sg13g2_buf_1
Xbdny3 dny3 sdny3 vddd 0 sg13g2_buf_1
Xbdzy1 dzy1 sdzy1 vddd 0 sg13g2_buf_1
Xbdzy2 dzy2 sdzy2 vddd 0 sg13g2_buf_1
Xbdzy3 dzy3 sdzy3 vddd 0 sg13g2_buf_1
Xbcm1 cm1 scm1 vddd 0 sg13g2_buf_1
Xbcm2 cm2 scm2 vddd 0 sg13g2_buf_1
Xbhcsx hcsx shcsx vddd 0 sg13g2_buf_1
Xbhcsy hcsy shcsy vddd 0 sg13g2_buf_1
Xbrun run srun vddd 0 sg13g2_buf_1

* BANK SWITCH GATES AND CMFB SWITCHES
* Boosted: reset 2 x 28u, hold CF2 to CF4 6 x 40u, prc 2 x 40u, smp and dz 2 x 10u, hcs 2 x 40u.
* VDD level: PMOS 48u to VREFP, NMOS 18u to VREFN, and the 32u PMOS beside the output switches.
Clrstx rstx_b 0 110f
Clhldx hldx_b 0 450f
Clprcx prcx_b 0 150f
Clsmpx smpx_b 0 40f
Cldzx1 dzx1_b 0 40f
Cldzx2 dzx2_b 0 40f
Cldzx3 dzx3_b 0 40f
Clhldxn hldx_n 0 300f
Clprcxn prcx_n 0 100f
Cldpx1n dpx1_n 0 85f
Cldpx1v dpx1_v 0 35f
Cldpx2n dpx2_n 0 85f
Cldpx2v dpx2_v 0 35f
Cldpx3n dpx3_n 0 85f
Cldpx3v dpx3_v 0 35f
Cldnx1n dnx1_n 0 85f
Cldnx1v dnx1_v 0 35f
Cldnx2n dnx2_n 0 85f
Cldnx2v dnx2_v 0 35f
Cldnx3n dnx3_n 0 85f
Cldnx3v dnx3_v 0 35f
Clrsty rsty_b 0 110f
Clhldy hldy_b 0 450f
Clprcy prcy_b 0 150f
Clsmpy smpy_b 0 40f
Cldzy1 dzy1_b 0 40f
Cldzy2 dzy2_b 0 40f
Cldzy3 dzy3_b 0 40f
Clhldyn hldy_n 0 300f
Clprcyn prcy_n 0 100f
Cldpy1n dpy1_n 0 85f
Cldpy1v dpy1_v 0 35f
Cldpy2n dpy2_n 0 85f
Cldpy2v dpy2_v 0 35f
Cldpy3n dpy3_n 0 85f
Cldpy3v dpy3_v 0 35f
Cldny1n dny1_n 0 85f
Cldny1v dny1_v 0 35f
Cldny2n dny2_n 0 85f
Cldny2v dny2_v 0 35f
Cldny3n dny3_n 0 85f
Cldny3v dny3_v 0 35f
Clcm1 cm1_b 0 20f
Clcm2 cm2_b 0 20f
Clhcsx hcsx_b 0 150f
Clhcsy hcsy_b 0 150f

Xboost ckp strobe run rstx hldx prcx smpx dpx1 dpx2 dpx3 dnx1 dnx2 dnx3 dzx1 dzx2 dzx3 rsty hldy prcy smpy
+ dpy1 dpy2 dpy3 dny1 dny2 dny3 dzy1 dzy2 dzy3 cm1 cm2 hcsx hcsy vrlp rstx_b hldx_b prcx_b smpx_b
+ hldx_n prcx_n dpx1_n dpx2_n dpx3_n dnx1_n dnx2_n dnx3_n dpx1_v dpx2_v dpx3_v dnx1_v dnx2_v dnx3_v
+ dzx1_b dzx2_b dzx3_b rsty_b hldy_b prcy_b smpy_b hldy_n prcy_n dpy1_n dpy2_n dpy3_n dny1_n dny2_n
+ dny3_n dpy1_v dpy2_v dpy3_v dny1_v dny2_v dny3_v dzy1_b dzy2_b dzy3_b cm1_b cm2_b hcsx_b hcsy_b
+ vbst vdd 0 kb_boost

.control
save v(vbst) v(vdd) v(vddd) v(vrlp) i(vdd) v(ckp) v(strobe) v(xboost.outp) v(xboost.outn) v(xboost.en) v(cm1) v(cm1_b) v(cm2) v(cm2_b) v(dnx1) v(dnx1_n) v(dnx1_v) v(dnx2) v(dnx2_n) v(dnx2_v) v(dnx3) v(dnx3_n) v(dnx3_v) v(dny1) v(dny1_n) v(dny1_v) v(dny2) v(dny2_n) v(dny2_v) v(dny3) v(dny3_n) v(dny3_v) v(dpx1) v(dpx1_n) v(dpx1_v) v(dpx2) v(dpx2_n) v(dpx2_v) v(dpx3) v(dpx3_n) v(dpx3_v) v(dpy1) v(dpy1_n) v(dpy1_v) v(dpy2) v(dpy2_n) v(dpy2_v) v(dpy3) v(dpy3_n) v(dpy3_v) v(dzx1) v(dzx1_b) v(dzx2) v(dzx2_b) v(dzx3) v(dzx3_b) v(dzy1) v(dzy1_b) v(dzy2) v(dzy2_b) v(dzy3) v(dzy3_b) v(hcsx) v(hcsx_b) v(hcsy) v(hcsy_b) v(hldx) v(hldx_b) v(hldx_n) v(hldy) v(hldy_b) v(hldy_n) v(prcx) v(prcx_b) v(prcx_n) v(prcy) v(prcy_b) v(prcy_n) v(rstx) v(rstx_b) v(rsty) v(rsty_b) v(smpx) v(smpx_b) v(smpy) v(smpy_b)
* 0.1 ns at most: the driver edges are timed from the record
tran 20p 1.5u 0 0.1n uic

let vddv = vecmax(v(vdd))
let target = v(vrlp)[length(v(vrlp))-1]*(258+300)/300
let vh = 0.5*vecmax(v(vddd))
let vb = 0.5*target
let vv = 0.5*vddv

* START-UP FROM RUN RISE
let tgt = target - 0.01
meas tran tset when v(vbst)=$&tgt rise=1
let tsetns = 1e9*(tset - 50e-9)
echo "vbst_target = $&target"
echo "vbst_settle_ns = $&tsetns"

* LEVEL AND RIPPLE IN CONVERSION
meas tran vmax max v(vbst) from=0.8u to=1.1u
meas tran vmin min v(vbst) from=0.8u to=1.1u
meas tran vavg avg v(vbst) from=0.8u to=1.1u
meas tran vpeak max v(vbst) from=0 to=1.1u
let ripple = 1000*(vmax - vmin)
echo "vbst_min = $&vmin"
echo "vbst_max = $&vmax"
echo "vbst_avg = $&vavg"
echo "vbst_peak = $&vpeak"
echo "vbst_ripple_mv = $&ripple"
meas tran irun avg i(vdd) from=0.8u to=1.1u
let irunua = -1e6*irun
echo "idd_run_ua = $&irunua"

* DECISION AHEAD OF THE PUMP EDGE
* The comparator has decided once outp or outn is down, and the edge of ckp that follows takes
* en into a flop. Every strobe from 500 ns on, while VBST sits near its target.
let osum = v(xboost.outp) + v(xboost.outn)
let olvl = 1.5*vddv
let lead = 1
let misses = 0
let tstart = 497e-9
while tstart < 1.09e-6
  let tstr = -1
  let tdec = -1
  let tck = -1
  let tnext = tstart + 25e-9
  meas tran tstr when v(strobe)=$&vh rise=1 from=$&tstart to=$&tnext
  meas tran tdec when osum=$&olvl fall=1 from=$&tstr to=$&tnext
  meas tran tck when v(ckp)=$&vh cross=1 from=$&tstr to=$&tnext
  if tstr < 0
    let misses = misses + 1
  end
  if tdec < tstr
    let misses = misses + 1
  end
  if tck < 0
    let misses = misses + 1
  end
  let lead = min(lead, tck - tdec)
  let tstart = tnext
end
if misses > 0
  let lead = -1
end
let leadns = 1e9*lead
echo "strobe_misses = $&misses"
echo "decide_to_ckp_ns = $&leadns"

* DRIVER DELAYS
* Input at VDDD/2 to output at half its swing: VBST/2 for the boosted drives, VDD/2 for the others.
let rmin = 1e6
let rmax = 0
let fmin = 1e6
let fmax = 0
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(rstx)=$&vh rise=1 td=0.862u
meas tran to1 when v(rstx_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(rstx)=$&vh fall=1 td=0.862u
meas tran to2 when v(rstx_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_rstx_b = $&dr"
echo "delay_fall_ps_rstx_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(hldx)=$&vh rise=1 td=0.862u
meas tran to1 when v(hldx_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(hldx)=$&vh fall=1 td=0.862u
meas tran to2 when v(hldx_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_hldx_b = $&dr"
echo "delay_fall_ps_hldx_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(prcx)=$&vh rise=1 td=0.862u
meas tran to1 when v(prcx_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(prcx)=$&vh fall=1 td=0.862u
meas tran to2 when v(prcx_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_prcx_b = $&dr"
echo "delay_fall_ps_prcx_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(smpx)=$&vh rise=1 td=0.862u
meas tran to1 when v(smpx_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(smpx)=$&vh fall=1 td=0.862u
meas tran to2 when v(smpx_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_smpx_b = $&dr"
echo "delay_fall_ps_smpx_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(rsty)=$&vh rise=1 td=0.862u
meas tran to1 when v(rsty_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(rsty)=$&vh fall=1 td=0.862u
meas tran to2 when v(rsty_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_rsty_b = $&dr"
echo "delay_fall_ps_rsty_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(hldy)=$&vh rise=1 td=0.862u
meas tran to1 when v(hldy_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(hldy)=$&vh fall=1 td=0.862u
meas tran to2 when v(hldy_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_hldy_b = $&dr"
echo "delay_fall_ps_hldy_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(prcy)=$&vh rise=1 td=0.862u
meas tran to1 when v(prcy_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(prcy)=$&vh fall=1 td=0.862u
meas tran to2 when v(prcy_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_prcy_b = $&dr"
echo "delay_fall_ps_prcy_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(smpy)=$&vh rise=1 td=0.862u
meas tran to1 when v(smpy_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(smpy)=$&vh fall=1 td=0.862u
meas tran to2 when v(smpy_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_smpy_b = $&dr"
echo "delay_fall_ps_smpy_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dzx1)=$&vh rise=1 td=0.862u
meas tran to1 when v(dzx1_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(dzx1)=$&vh fall=1 td=0.862u
meas tran to2 when v(dzx1_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dzx1_b = $&dr"
echo "delay_fall_ps_dzx1_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dzx2)=$&vh rise=1 td=0.862u
meas tran to1 when v(dzx2_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(dzx2)=$&vh fall=1 td=0.862u
meas tran to2 when v(dzx2_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dzx2_b = $&dr"
echo "delay_fall_ps_dzx2_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dzx3)=$&vh rise=1 td=0.862u
meas tran to1 when v(dzx3_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(dzx3)=$&vh fall=1 td=0.862u
meas tran to2 when v(dzx3_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dzx3_b = $&dr"
echo "delay_fall_ps_dzx3_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dzy1)=$&vh rise=1 td=0.862u
meas tran to1 when v(dzy1_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(dzy1)=$&vh fall=1 td=0.862u
meas tran to2 when v(dzy1_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dzy1_b = $&dr"
echo "delay_fall_ps_dzy1_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dzy2)=$&vh rise=1 td=0.862u
meas tran to1 when v(dzy2_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(dzy2)=$&vh fall=1 td=0.862u
meas tran to2 when v(dzy2_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dzy2_b = $&dr"
echo "delay_fall_ps_dzy2_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dzy3)=$&vh rise=1 td=0.862u
meas tran to1 when v(dzy3_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(dzy3)=$&vh fall=1 td=0.862u
meas tran to2 when v(dzy3_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dzy3_b = $&dr"
echo "delay_fall_ps_dzy3_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(cm1)=$&vh rise=1 td=0.862u
meas tran to1 when v(cm1_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(cm1)=$&vh fall=1 td=0.862u
meas tran to2 when v(cm1_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_cm1_b = $&dr"
echo "delay_fall_ps_cm1_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(cm2)=$&vh rise=1 td=0.862u
meas tran to1 when v(cm2_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(cm2)=$&vh fall=1 td=0.862u
meas tran to2 when v(cm2_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_cm2_b = $&dr"
echo "delay_fall_ps_cm2_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(hcsx)=$&vh rise=1 td=0.862u
meas tran to1 when v(hcsx_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(hcsx)=$&vh fall=1 td=0.862u
meas tran to2 when v(hcsx_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_hcsx_b = $&dr"
echo "delay_fall_ps_hcsx_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(hcsy)=$&vh rise=1 td=0.862u
meas tran to1 when v(hcsy_b)=$&vb rise=1 td=0.862u
meas tran ti2 when v(hcsy)=$&vh fall=1 td=0.862u
meas tran to2 when v(hcsy_b)=$&vb fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_hcsy_b = $&dr"
echo "delay_fall_ps_hcsy_b = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(hldx)=$&vh rise=1 td=0.862u
meas tran to1 when v(hldx_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(hldx)=$&vh fall=1 td=0.862u
meas tran to2 when v(hldx_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_hldx_n = $&dr"
echo "delay_fall_ps_hldx_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(prcx)=$&vh rise=1 td=0.862u
meas tran to1 when v(prcx_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(prcx)=$&vh fall=1 td=0.862u
meas tran to2 when v(prcx_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_prcx_n = $&dr"
echo "delay_fall_ps_prcx_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(hldy)=$&vh rise=1 td=0.862u
meas tran to1 when v(hldy_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(hldy)=$&vh fall=1 td=0.862u
meas tran to2 when v(hldy_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_hldy_n = $&dr"
echo "delay_fall_ps_hldy_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(prcy)=$&vh rise=1 td=0.862u
meas tran to1 when v(prcy_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(prcy)=$&vh fall=1 td=0.862u
meas tran to2 when v(prcy_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_prcy_n = $&dr"
echo "delay_fall_ps_prcy_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dpx1)=$&vh rise=1 td=0.862u
meas tran to1 when v(dpx1_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(dpx1)=$&vh fall=1 td=0.862u
meas tran to2 when v(dpx1_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dpx1_n = $&dr"
echo "delay_fall_ps_dpx1_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dpx1)=$&vh rise=1 td=0.862u
meas tran to1 when v(dpx1_v)=$&vv rise=1 td=0.862u
meas tran ti2 when v(dpx1)=$&vh fall=1 td=0.862u
meas tran to2 when v(dpx1_v)=$&vv fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dpx1_v = $&dr"
echo "delay_fall_ps_dpx1_v = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dpx2)=$&vh rise=1 td=0.862u
meas tran to1 when v(dpx2_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(dpx2)=$&vh fall=1 td=0.862u
meas tran to2 when v(dpx2_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dpx2_n = $&dr"
echo "delay_fall_ps_dpx2_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dpx2)=$&vh rise=1 td=0.862u
meas tran to1 when v(dpx2_v)=$&vv rise=1 td=0.862u
meas tran ti2 when v(dpx2)=$&vh fall=1 td=0.862u
meas tran to2 when v(dpx2_v)=$&vv fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dpx2_v = $&dr"
echo "delay_fall_ps_dpx2_v = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dpx3)=$&vh rise=1 td=0.862u
meas tran to1 when v(dpx3_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(dpx3)=$&vh fall=1 td=0.862u
meas tran to2 when v(dpx3_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dpx3_n = $&dr"
echo "delay_fall_ps_dpx3_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dpx3)=$&vh rise=1 td=0.862u
meas tran to1 when v(dpx3_v)=$&vv rise=1 td=0.862u
meas tran ti2 when v(dpx3)=$&vh fall=1 td=0.862u
meas tran to2 when v(dpx3_v)=$&vv fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dpx3_v = $&dr"
echo "delay_fall_ps_dpx3_v = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dnx1)=$&vh rise=1 td=0.862u
meas tran to1 when v(dnx1_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(dnx1)=$&vh fall=1 td=0.862u
meas tran to2 when v(dnx1_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dnx1_n = $&dr"
echo "delay_fall_ps_dnx1_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dnx1)=$&vh rise=1 td=0.862u
meas tran to1 when v(dnx1_v)=$&vv rise=1 td=0.862u
meas tran ti2 when v(dnx1)=$&vh fall=1 td=0.862u
meas tran to2 when v(dnx1_v)=$&vv fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dnx1_v = $&dr"
echo "delay_fall_ps_dnx1_v = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dnx2)=$&vh rise=1 td=0.862u
meas tran to1 when v(dnx2_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(dnx2)=$&vh fall=1 td=0.862u
meas tran to2 when v(dnx2_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dnx2_n = $&dr"
echo "delay_fall_ps_dnx2_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dnx2)=$&vh rise=1 td=0.862u
meas tran to1 when v(dnx2_v)=$&vv rise=1 td=0.862u
meas tran ti2 when v(dnx2)=$&vh fall=1 td=0.862u
meas tran to2 when v(dnx2_v)=$&vv fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dnx2_v = $&dr"
echo "delay_fall_ps_dnx2_v = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dnx3)=$&vh rise=1 td=0.862u
meas tran to1 when v(dnx3_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(dnx3)=$&vh fall=1 td=0.862u
meas tran to2 when v(dnx3_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dnx3_n = $&dr"
echo "delay_fall_ps_dnx3_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dnx3)=$&vh rise=1 td=0.862u
meas tran to1 when v(dnx3_v)=$&vv rise=1 td=0.862u
meas tran ti2 when v(dnx3)=$&vh fall=1 td=0.862u
meas tran to2 when v(dnx3_v)=$&vv fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dnx3_v = $&dr"
echo "delay_fall_ps_dnx3_v = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dpy1)=$&vh rise=1 td=0.862u
meas tran to1 when v(dpy1_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(dpy1)=$&vh fall=1 td=0.862u
meas tran to2 when v(dpy1_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dpy1_n = $&dr"
echo "delay_fall_ps_dpy1_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dpy1)=$&vh rise=1 td=0.862u
meas tran to1 when v(dpy1_v)=$&vv rise=1 td=0.862u
meas tran ti2 when v(dpy1)=$&vh fall=1 td=0.862u
meas tran to2 when v(dpy1_v)=$&vv fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dpy1_v = $&dr"
echo "delay_fall_ps_dpy1_v = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dpy2)=$&vh rise=1 td=0.862u
meas tran to1 when v(dpy2_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(dpy2)=$&vh fall=1 td=0.862u
meas tran to2 when v(dpy2_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dpy2_n = $&dr"
echo "delay_fall_ps_dpy2_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dpy2)=$&vh rise=1 td=0.862u
meas tran to1 when v(dpy2_v)=$&vv rise=1 td=0.862u
meas tran ti2 when v(dpy2)=$&vh fall=1 td=0.862u
meas tran to2 when v(dpy2_v)=$&vv fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dpy2_v = $&dr"
echo "delay_fall_ps_dpy2_v = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dpy3)=$&vh rise=1 td=0.862u
meas tran to1 when v(dpy3_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(dpy3)=$&vh fall=1 td=0.862u
meas tran to2 when v(dpy3_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dpy3_n = $&dr"
echo "delay_fall_ps_dpy3_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dpy3)=$&vh rise=1 td=0.862u
meas tran to1 when v(dpy3_v)=$&vv rise=1 td=0.862u
meas tran ti2 when v(dpy3)=$&vh fall=1 td=0.862u
meas tran to2 when v(dpy3_v)=$&vv fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dpy3_v = $&dr"
echo "delay_fall_ps_dpy3_v = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dny1)=$&vh rise=1 td=0.862u
meas tran to1 when v(dny1_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(dny1)=$&vh fall=1 td=0.862u
meas tran to2 when v(dny1_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dny1_n = $&dr"
echo "delay_fall_ps_dny1_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dny1)=$&vh rise=1 td=0.862u
meas tran to1 when v(dny1_v)=$&vv rise=1 td=0.862u
meas tran ti2 when v(dny1)=$&vh fall=1 td=0.862u
meas tran to2 when v(dny1_v)=$&vv fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dny1_v = $&dr"
echo "delay_fall_ps_dny1_v = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dny2)=$&vh rise=1 td=0.862u
meas tran to1 when v(dny2_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(dny2)=$&vh fall=1 td=0.862u
meas tran to2 when v(dny2_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dny2_n = $&dr"
echo "delay_fall_ps_dny2_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dny2)=$&vh rise=1 td=0.862u
meas tran to1 when v(dny2_v)=$&vv rise=1 td=0.862u
meas tran ti2 when v(dny2)=$&vh fall=1 td=0.862u
meas tran to2 when v(dny2_v)=$&vv fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dny2_v = $&dr"
echo "delay_fall_ps_dny2_v = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dny3)=$&vh rise=1 td=0.862u
meas tran to1 when v(dny3_n)=$&vv fall=1 td=0.862u
meas tran ti2 when v(dny3)=$&vh fall=1 td=0.862u
meas tran to2 when v(dny3_n)=$&vv rise=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dny3_n = $&dr"
echo "delay_fall_ps_dny3_n = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
let ti1 = 0
let to1 = -1
let ti2 = 0
let to2 = -1
meas tran ti1 when v(dny3)=$&vh rise=1 td=0.862u
meas tran to1 when v(dny3_v)=$&vv rise=1 td=0.862u
meas tran ti2 when v(dny3)=$&vh fall=1 td=0.862u
meas tran to2 when v(dny3_v)=$&vv fall=1 td=0.862u
let dr = 1e12*(to1 - ti1)
let df = 1e12*(to2 - ti2)
echo "delay_rise_ps_dny3_v = $&dr"
echo "delay_fall_ps_dny3_v = $&df"
let rmin = min(rmin, dr)
let rmax = max(rmax, dr)
let fmin = min(fmin, df)
let fmax = max(fmax, df)
echo "delay_rise_min_ps = $&rmin"
echo "delay_rise_max_ps = $&rmax"
echo "delay_fall_min_ps = $&fmin"
echo "delay_fall_max_ps = $&fmax"

* CS OPENS BEFORE CF2 TO CF4, AT THE SWITCH GATES
* The inputs are 0.3 ns apart, so driver skew shows as the difference.
let gmin = 1
let tc = -1
let th = -1
meas tran tc when v(hcsx_b)=$&vb fall=1 td=0.862u
meas tran th when v(hldx_b)=$&vb fall=1 td=0.862u
let gmin = min(gmin, th - tc)
let tc = -1
let th = -1
meas tran tc when v(hcsy_b)=$&vb fall=1 td=0.862u
meas tran th when v(hldy_b)=$&vb fall=1 td=0.862u
let gmin = min(gmin, th - tc)
let gps = 1e12*gmin
echo "hcs_to_hld_b_ps = $&gps"

* POWER-DOWN
meas tran vpd find v(vbst) at=1.49u
meas tran ipd avg i(vdd) from=1.45u to=1.5u
let ipdna = -1e9*ipd
echo "vbst_pd = $&vpd"
echo "idd_pd_na = $&ipdna"
.endc
.end
