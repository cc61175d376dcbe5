* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}

* REFERENCES
Vrefp vrefp_s 0 0.85
Vrefn vrefn_s 0 0.35
Vrlp vrlp_s 0 0.85
Vrln vrln_s 0 0.35
Vcm vcm_s 0 0.6
Vcmi vcmi_s 0 0.5
Rrefp vrefp_s vrefp 10
Rrefn vrefn_s vrefn 10
Rrlp vrlp_s vrlp 10
Rrln vrln_s vrln 10
Rcm vcm_s vcm 10
Rcmi vcmi_s vcmi 10

* BIAS
* PTAT current into IBIAS from a source that runs out of compliance at 1 V.
Bibias 0 ibias_s I = {20u/300.15}*(temper+273.15)*max(0, tanh((1.0 - v(ibias_s))/0.05))
Vibias ibias_s ibias 0

* CLOCK
Vclk clk_s 0 pulse(0 {vddd} 0 100p 100p 24.9n 50n)
Rclk clk_s clk 50

* LINE
Rinp vinp_s vinp 50
Rinn vinn_s vinn 50

* NEXT STAGE
* 1 pF per side with bottom-plate sampling, plus 0.1 pF of comparators. The top plates leave VCM
* on PHA (gnext), which is the sampling instant, and the input switches open one delay cell later,
* so their channel charge does not depend on the residue. The plates float while PHA is low, so
* each residue meets the charge of the one before. The next stage's own booster is a supply here,
* driving one channel of the stage's boost driver for each switch.
Vvnext vnext 0 {vdd}
Vvbnext vbnext 0 {vdd+0.5}
Xnextdrv pha gnext vbnext vnext 0 kb_boost_drv wpo=3u wno=2u
Xnextdly phad pha vnext 0 sg13g2_dlygate4sd2_1
Xnextdrvd phad gnextd vbnext vnext 0 kb_boost_drv wpo=3u wno=2u
XMnextp voutp gnextd nextp 0 sg13_lv_nmos w=10u l=0.13u ng=2
XMnextn voutn gnextd nextn 0 sg13_lv_nmos w=10u l=0.13u ng=2
XCnextp nextp nexttp cap_cmim w=25.8u l=25.8u
XCnextn nextn nexttn cap_cmim w=25.8u l=25.8u
XMnexttp nexttp gnext vcm_s 0 sg13_lv_nmos w=4u l=0.13u
XMnexttn nexttn gnext vcm_s 0 sg13_lv_nmos w=4u l=0.13u
XCcompp voutp 0 cap_cmim w=8.2u l=8.2u
XCcompn voutn 0 cap_cmim w=8.2u l=8.2u

* STAGE
Xdut vinp vinn voutp voutn vrefp vrefn vrlp vrln vcm vcmi ibias clk en ready d0 d1 d2 d3 d4 d5 bank pha
+ vdd vddd 0 kombank
