* SETTLED STATE, written by tools/settled_state.py (make settled-state). Do not edit: run the generator again after any change to
* the netlists below, the stage netlist or the harness.
* A tt wake-up from power-down (EN rises at 10 ns) with the line at 0.835 and 0.365 V, read at the CLK rise at 1450 ns,
* where bank X ends its amplify with READY high. Every node of the run gets its value, except ground
* and the nodes that a voltage source holds; a node at VDD is written as {vdd}.
* Against the same phase 2 periods earlier 23 nodes have switched state (moved by 10% of VDD or more).
* The largest change of the other nodes in each instance of the stage and at the top level:
*   xdut.xboost +105.440 mV at xdut.xboost.xm_r.net3
*   top level +47.107 mV at xdut.vbst
*   xdut.xphases +5.526 mV at xdut.xphases.x85.net12
*   xdut.xdacdrv +4.037 mV at xdut.xdacdrv.x26.net2
*   xdut.xcomp5 -3.765 mV at xdut.xcomp5.x2.net1
*   xdut.xcomp6 -3.764 mV at xdut.xcomp6.x2.net1
*   xdut.xcomp1 -3.763 mV at xdut.xcomp1.x2.net1
*   xdut.xcomp2 -3.763 mV at xdut.xcomp2.x2.net1
*   xdut.xcomp3 -3.762 mV at xdut.xcomp3.x2.net1
*   xdut.xcomp4 -3.762 mV at xdut.xcomp4.x2.net1
*   xdut.xseq -3.656 mV at xdut.xseq.x_28_.net1
*   xdut.xopamp -0.989 mV at xdut.xopamp.gan
*   xdut.xbanks -0.988 mV at xdut.xbanks.f1xn
*   xdut.xbootyp -0.126 mV at xdut.xbootyp.xcb.1
*   xdut.xbootyn -0.118 mV at xdut.xbootyn.xcb.1
*   every other instance within 0.01 mV
* Netlists (sha256, first 16 digits):
*   build/layout/kb_banks_sim.spice 9e0f91c7ea1d909a
*   build/xschem/kb_bootsw.spice a1e7652186b02515
*   build/xschem/kb_boost.spice b08f3f609d5b94b8
*   build/layout/kb_opamp_sim.spice 19c4fc32d930c244
*   build/xschem/kb_comp.spice ec4851d194f839bb
*   build/xschem/kb_ladder.spice 46d927444ccebd77
*   build/xschem/kb_phases.spice 6861b4769a2b5091
*   build/xschem/kb_dacdrv.spice f573e8db647d392d
*   build/seq/kb_wakeup_syn.spice 5daa29e26ba8fcb0
*   stage/kombank.spice 9996c41ca1e19445
*   bench/harness.spice 32f097c5ce4c5e1a
.ic v(bank)={vdd} v(clk)=0 v(d0)={vdd} v(d1)={vdd}
.ic v(d2)={vdd} v(d3)={vdd} v(d4)={vdd} v(d5)={vdd}
.ic v(gnext)=1.7 v(gnextd)=1.699997 v(ibias)=0.281751 v(ibias_s)=0.281751
.ic v(nextn)=0.396642 v(nextp)=0.777372 v(nexttn)=0.599971 v(nexttp)=0.599969
.ic v(pha)={vdd} v(phad)={vdd} v(ready)={vdd} v(vcm)=0.6
.ic v(vcmi)=0.500001 v(vinn)=0.364999 v(vinp)=0.834999 v(voutn)=0.396633
.ic v(voutp)=0.777353 v(vrefn)=0.349997 v(vrefp)=0.849997 v(vrln)=0.350145
.ic v(vrlp)=0.849839 v(xccompn.1)=0.396633 v(xccompp.1)=0.777353 v(xcnextn.1)=0.396642
.ic v(xcnextp.1)=0.777372 v(xdut.ampx)={vdd} v(xdut.ampy)=0 v(xdut.bank_core)={vdd}
.ic v(xdut.bcsxn)=0.595843 v(xdut.bcsxp)=0.595855 v(xdut.bcsyn)=0.364999 v(xdut.bcsyp)=0.834999
.ic v(xdut.ckp)=0 v(xdut.clkg)=0 v(xdut.clki)=0 v(xdut.cm1)=0
.ic v(xdut.cm1_b)=0 v(xdut.cm2)={vdd} v(xdut.cm2_b)=1.584347 v(xdut.dnx1)=0
.ic v(xdut.dnx1_n)={vdd} v(xdut.dnx1_v)=0 v(xdut.dnx2)=0 v(xdut.dnx2_n)={vdd}
.ic v(xdut.dnx2_v)=0 v(xdut.dnx3)=0 v(xdut.dnx3_n)={vdd} v(xdut.dnx3_v)=0
.ic v(xdut.dny1)=0 v(xdut.dny1_n)={vdd} v(xdut.dny1_v)=0 v(xdut.dny2)=0
.ic v(xdut.dny2_n)={vdd} v(xdut.dny2_v)=0 v(xdut.dny3)=0 v(xdut.dny3_n)={vdd}
.ic v(xdut.dny3_v)=0 v(xdut.dpx1)={vdd} v(xdut.dpx1_n)=0 v(xdut.dpx1_v)={vdd}
.ic v(xdut.dpx2)={vdd} v(xdut.dpx2_n)=0 v(xdut.dpx2_v)={vdd} v(xdut.dpx3)={vdd}
.ic v(xdut.dpx3_n)=0 v(xdut.dpx3_v)={vdd} v(xdut.dpy1)=0 v(xdut.dpy1_n)={vdd}
.ic v(xdut.dpy1_v)=0 v(xdut.dpy2)=0 v(xdut.dpy2_n)={vdd} v(xdut.dpy2_v)=0
.ic v(xdut.dpy3)=0 v(xdut.dpy3_n)={vdd} v(xdut.dpy3_v)=-0.000001 v(xdut.dzx1)=0
.ic v(xdut.dzx1_b)=0 v(xdut.dzx2)=0 v(xdut.dzx2_b)=0 v(xdut.dzx3)=0
.ic v(xdut.dzx3_b)=0.000001 v(xdut.dzy1)={vdd} v(xdut.dzy1_b)=1.584354 v(xdut.dzy2)={vdd}
.ic v(xdut.dzy2_b)=1.584357 v(xdut.dzy3)={vdd} v(xdut.dzy3_b)=1.584354 v(xdut.eni)={vdd}
.ic v(xdut.ext)=0.00001 v(xdut.hcsx)=0 v(xdut.hcsx_b)=0 v(xdut.hcsy)=0
.ic v(xdut.hcsy_b)=0 v(xdut.hldx)=0 v(xdut.hldx_b)=0 v(xdut.hldx_n)={vdd}
.ic v(xdut.hldy)=0 v(xdut.hldy_b)=0 v(xdut.hldy_n)={vdd} v(xdut.lat)={vdd}
.ic v(xdut.on1)=0 v(xdut.on2)=0 v(xdut.on3)=0 v(xdut.on4)=0
.ic v(xdut.on5)=0 v(xdut.on6)=0 v(xdut.op1)={vdd} v(xdut.op2)={vdd}
.ic v(xdut.op3)={vdd} v(xdut.op4)={vdd} v(xdut.op5)={vdd} v(xdut.op6)={vdd}
.ic v(xdut.park)=0 v(xdut.pd)=0.000017 v(xdut.pha_core)={vdd} v(xdut.prcx)={vdd}
.ic v(xdut.prcx_b)=1.584353 v(xdut.prcx_n)=-0.000001 v(xdut.prcy)=0 v(xdut.prcy_b)=0
.ic v(xdut.prcy_n)={vdd} v(xdut.q1)={vdd} v(xdut.q2)={vdd} v(xdut.q3)={vdd}
.ic v(xdut.q4)={vdd} v(xdut.q5)={vdd} v(xdut.q6)={vdd} v(xdut.ready_core)={vdd}
.ic v(xdut.ready_pin)={vdd} v(xdut.ready_raw)={vdd} v(xdut.rstx)=0 v(xdut.rstx_b)=0
.ic v(xdut.rsty)={vdd} v(xdut.rsty_b)=1.584358 v(xdut.run)={vdd} v(xdut.run_raw)={vdd}
.ic v(xdut.smpx)=0 v(xdut.smpx_b)=0 v(xdut.smpy)={vdd} v(xdut.smpy_b)=1.584355
.ic v(xdut.strobe)=0 v(xdut.sxn)=0.492952 v(xdut.sxp)=0.492934 v(xdut.syn)=0.500002
.ic v(xdut.syp)=0.500002 v(xdut.t11)=0.682806 v(xdut.t13)=0.746373 v(xdut.t3)=0.441911
.ic v(xdut.t5)=0.500312 v(xdut.t7)=0.559773 v(xdut.t9)=0.620567 v(xdut.tx)={vdd}
.ic v(xdut.ty)=0.000011 v(xdut.vbst)=1.584364 v(xdut.xbankbuf.net1)=0 v(xdut.xbanks.f1xn)=0.396641
.ic v(xdut.xbanks.f1xp)=0.777371 v(xdut.xbanks.f1yn)=0.599999 v(xdut.xbanks.f1yp)=0.599999 v(xdut.xbanks.f2xn)=0.349989
.ic v(xdut.xbanks.f2xp)=0.849987 v(xdut.xbanks.f2yn)=0.599999 v(xdut.xbanks.f2yp)=0.599999 v(xdut.xbanks.f3xn)=0.349989
.ic v(xdut.xbanks.f3xp)=0.849987 v(xdut.xbanks.f3yn)=0.599999 v(xdut.xbanks.f3yp)=0.599999 v(xdut.xbanks.f4xn)=0.349989
.ic v(xdut.xbanks.f4xp)=0.849987 v(xdut.xbanks.f4yn)=0.599999 v(xdut.xbanks.f4yp)=0.599999 v(xdut.xbanks.xp0.1)=0.492952
.ic v(xdut.xbanks.xp1.1)=0.492952 v(xdut.xbanks.xp10.1)=0.492934 v(xdut.xbanks.xp11.1)=0.492934 v(xdut.xbanks.xp12.1)=0.492934
.ic v(xdut.xbanks.xp13.1)=0.492934 v(xdut.xbanks.xp14.1)=0.492934 v(xdut.xbanks.xp15.1)=0.492934 v(xdut.xbanks.xp16.1)=0.500002
.ic v(xdut.xbanks.xp17.1)=0.500002 v(xdut.xbanks.xp18.1)=0.500002 v(xdut.xbanks.xp19.1)=0.500002 v(xdut.xbanks.xp2.1)=0.492952
.ic v(xdut.xbanks.xp20.1)=0.500002 v(xdut.xbanks.xp21.1)=0.500002 v(xdut.xbanks.xp22.1)=0.500002 v(xdut.xbanks.xp23.1)=0.500002
.ic v(xdut.xbanks.xp24.1)=0.500002 v(xdut.xbanks.xp25.1)=0.500002 v(xdut.xbanks.xp26.1)=0.500002 v(xdut.xbanks.xp27.1)=0.500002
.ic v(xdut.xbanks.xp28.1)=0.500002 v(xdut.xbanks.xp29.1)=0.500002 v(xdut.xbanks.xp3.1)=0.492952 v(xdut.xbanks.xp30.1)=0.500002
.ic v(xdut.xbanks.xp31.1)=0.500002 v(xdut.xbanks.xp32.1)=0 v(xdut.xbanks.xp33.1)=0 v(xdut.xbanks.xp34.1)=0
.ic v(xdut.xbanks.xp35.1)=0 v(xdut.xbanks.xp4.1)=0.492952 v(xdut.xbanks.xp5.1)=0.492952 v(xdut.xbanks.xp6.1)=0.492952
.ic v(xdut.xbanks.xp7.1)=0.492952 v(xdut.xbanks.xp8.1)=0.492934 v(xdut.xbanks.xp9.1)=0.492934 v(xdut.xboost.btop)=1.582993
.ic v(xdut.xboost.ckpn)={vdd} v(xdut.xboost.clkc)=0.000001 v(xdut.xboost.d1)=1.198052 v(xdut.xboost.d1x)={vdd}
.ic v(xdut.xboost.d2)=0.000685 v(xdut.xboost.en)={vdd} v(xdut.xboost.enb)=0 v(xdut.xboost.n1)=1.606707
.ic v(xdut.xboost.n2)=1.061507 v(xdut.xboost.outn)={vdd} v(xdut.xboost.outp)={vdd} v(xdut.xboost.qf)=0
.ic v(xdut.xboost.qfn)={vdd} v(xdut.xboost.qr)={vdd} v(xdut.xboost.qrn)=0 v(xdut.xboost.run_b)=1.584363
.ic v(xdut.xboost.runn)=0 v(xdut.xboost.runn_b)=0 v(xdut.xboost.tail)=0.734335 v(xdut.xboost.tapb)=0.86431
.ic v(xdut.xboost.tf)={vdd} v(xdut.xboost.tr)=0 v(xdut.xboost.x1)={vdd} v(xdut.xboost.x2)={vdd}
.ic v(xdut.xboost.xcb1.1)=1.582993 v(xdut.xboost.xcb2.1)=0.86431 v(xdut.xboost.xcf1.1)=1.606707 v(xdut.xboost.xcf2.1)=1.061507
.ic v(xdut.xboost.xct.1)=1.584364 v(xdut.xboost.xd_cm1.a)=1.584362 v(xdut.xboost.xd_cm1.b)=0 v(xdut.xboost.xd_cm1.inb)={vdd}
.ic v(xdut.xboost.xd_cm2.a)=0 v(xdut.xboost.xd_cm2.b)=1.584363 v(xdut.xboost.xd_cm2.inb)=0 v(xdut.xboost.xd_dzx1.a)=1.584362
.ic v(xdut.xboost.xd_dzx1.b)=0 v(xdut.xboost.xd_dzx1.inb)={vdd} v(xdut.xboost.xd_dzx2.a)=1.584362 v(xdut.xboost.xd_dzx2.b)=0
.ic v(xdut.xboost.xd_dzx2.inb)={vdd} v(xdut.xboost.xd_dzx3.a)=1.584362 v(xdut.xboost.xd_dzx3.b)=0 v(xdut.xboost.xd_dzx3.inb)={vdd}
.ic v(xdut.xboost.xd_dzy1.a)=0 v(xdut.xboost.xd_dzy1.b)=1.584363 v(xdut.xboost.xd_dzy1.inb)=0 v(xdut.xboost.xd_dzy2.a)=0
.ic v(xdut.xboost.xd_dzy2.b)=1.584363 v(xdut.xboost.xd_dzy2.inb)=0 v(xdut.xboost.xd_dzy3.a)=0 v(xdut.xboost.xd_dzy3.b)=1.584363
.ic v(xdut.xboost.xd_dzy3.inb)=0 v(xdut.xboost.xd_hcsx.a)=1.584361 v(xdut.xboost.xd_hcsx.b)=0 v(xdut.xboost.xd_hcsx.inb)={vdd}
.ic v(xdut.xboost.xd_hcsy.a)=1.584361 v(xdut.xboost.xd_hcsy.b)=0 v(xdut.xboost.xd_hcsy.inb)={vdd} v(xdut.xboost.xd_hldx.a)=1.584361
.ic v(xdut.xboost.xd_hldx.b)=0 v(xdut.xboost.xd_hldx.inb)={vdd} v(xdut.xboost.xd_hldy.a)=1.584361 v(xdut.xboost.xd_hldy.b)=0
.ic v(xdut.xboost.xd_hldy.inb)={vdd} v(xdut.xboost.xd_prcx.a)=0 v(xdut.xboost.xd_prcx.b)=1.584363 v(xdut.xboost.xd_prcx.inb)=0
.ic v(xdut.xboost.xd_prcy.a)=1.584361 v(xdut.xboost.xd_prcy.b)=0 v(xdut.xboost.xd_prcy.inb)={vdd} v(xdut.xboost.xd_rstx.a)=1.584361
.ic v(xdut.xboost.xd_rstx.b)=0 v(xdut.xboost.xd_rstx.inb)={vdd} v(xdut.xboost.xd_rsty.a)=0 v(xdut.xboost.xd_rsty.b)=1.584363
.ic v(xdut.xboost.xd_rsty.inb)=0 v(xdut.xboost.xd_run.a)=0 v(xdut.xboost.xd_run.b)=1.584363 v(xdut.xboost.xd_run.inb)=0
.ic v(xdut.xboost.xd_runn.a)=1.584362 v(xdut.xboost.xd_runn.b)=0 v(xdut.xboost.xd_runn.inb)={vdd} v(xdut.xboost.xd_smpx.a)=1.584362
.ic v(xdut.xboost.xd_smpx.b)=0 v(xdut.xboost.xd_smpx.inb)={vdd} v(xdut.xboost.xd_smpy.a)=0 v(xdut.xboost.xd_smpy.b)=1.584363
.ic v(xdut.xboost.xd_smpy.inb)=0 v(xdut.xboost.xi_clkc.net2)=0 v(xdut.xboost.xi_clkc.net4)={vdd} v(xdut.xboost.xi_d1.net1)=0
.ic v(xdut.xboost.xi_d1x.net1)=0.000003 v(xdut.xboost.xi_d1x.net3)=0 v(xdut.xboost.xi_d1x.net5)={vdd} v(xdut.xboost.xi_d1x.net6)=0.313029
.ic v(xdut.xboost.xi_en.net1)=0.936193 v(xdut.xboost.xi_enb.net2)=0 v(xdut.xboost.xi_enb.net3)=0 v(xdut.xboost.xm_f.net1)=0.523746
.ic v(xdut.xboost.xm_f.net3)=0.000001 v(xdut.xboost.xm_f.net4)=0.289848 v(xdut.xboost.xm_f.net5)={vdd} v(xdut.xboost.xm_f.net6)=0.000002
.ic v(xdut.xboost.xm_f.sb)=0 v(xdut.xboost.xm_r.net1)=0.916716 v(xdut.xboost.xm_r.net3)=0 v(xdut.xboost.xm_r.net4)=0.666538
.ic v(xdut.xboost.xm_r.net5)={vdd} v(xdut.xboost.xm_r.net6)={vdd} v(xdut.xboost.xm_r.sb)=0 v(xdut.xboost.xq_f.clkneg)=0
.ic v(xdut.xboost.xq_f.clkpos)={vdd} v(xdut.xboost.xq_f.db)=0 v(xdut.xboost.xq_f.net1)={vdd} v(xdut.xboost.xq_f.net10)=0
.ic v(xdut.xboost.xq_f.net11)=0 v(xdut.xboost.xq_f.net12)=0 v(xdut.xboost.xq_f.net2)={vdd} v(xdut.xboost.xq_f.net3)=1.318144
.ic v(xdut.xboost.xq_f.net4)=0.000001 v(xdut.xboost.xq_f.net5)=0.000002 v(xdut.xboost.xq_f.net6)={vdd} v(xdut.xboost.xq_f.net7)={vdd}
.ic v(xdut.xboost.xq_f.net8)=0 v(xdut.xboost.xq_f.net9)=0.886333 v(xdut.xboost.xq_r.clkneg)={vdd} v(xdut.xboost.xq_r.clkpos)=0
.ic v(xdut.xboost.xq_r.db)={vdd} v(xdut.xboost.xq_r.net1)=0 v(xdut.xboost.xq_r.net10)=0 v(xdut.xboost.xq_r.net11)=0
.ic v(xdut.xboost.xq_r.net12)=0.886471 v(xdut.xboost.xq_r.net2)=0.000001 v(xdut.xboost.xq_r.net3)={vdd} v(xdut.xboost.xq_r.net4)=0
.ic v(xdut.xboost.xq_r.net5)={vdd} v(xdut.xboost.xq_r.net6)={vdd} v(xdut.xboost.xq_r.net7)={vdd} v(xdut.xboost.xq_r.net8)=0
.ic v(xdut.xboost.xq_r.net9)=-0.144217 v(xdut.xboost.xrb1.dt)=0 v(xdut.xboost.xrb2.dt)=0 v(xdut.xboost.xv_dnx1v.net1)={vdd}
.ic v(xdut.xboost.xv_dnx2v.net1)={vdd} v(xdut.xboost.xv_dnx3v.net1)={vdd} v(xdut.xboost.xv_dny1v.net1)={vdd} v(xdut.xboost.xv_dny2v.net1)={vdd}
.ic v(xdut.xboost.xv_dny3v.net1)={vdd} v(xdut.xboost.xv_dpx1v.net1)=0 v(xdut.xboost.xv_dpx2v.net1)=0 v(xdut.xboost.xv_dpx3v.net1)=0
.ic v(xdut.xboost.xv_dpy1v.net1)={vdd} v(xdut.xboost.xv_dpy2v.net1)={vdd} v(xdut.xboost.xv_dpy3v.net1)={vdd} v(xdut.xbootxn.cbot)=0
.ic v(xdut.xbootxn.ctop)={vdd} v(xdut.xbootxn.gate)=0 v(xdut.xbootxn.gmid)=0 v(xdut.xbootxn.ngate)={vdd}
.ic v(xdut.xbootxn.smpb)={vdd} v(xdut.xbootxn.xcb.1)={vdd} v(xdut.xbootxp.cbot)=0 v(xdut.xbootxp.ctop)={vdd}
.ic v(xdut.xbootxp.gate)=0 v(xdut.xbootxp.gmid)=0 v(xdut.xbootxp.ngate)={vdd} v(xdut.xbootxp.smpb)={vdd}
.ic v(xdut.xbootxp.xcb.1)={vdd} v(xdut.xbootyn.cbot)=0.364998 v(xdut.xbootyn.ctop)=1.479315 v(xdut.xbootyn.gate)=1.479312
.ic v(xdut.xbootyn.gmid)=0.965447 v(xdut.xbootyn.ngate)=0.364998 v(xdut.xbootyn.smpb)=0 v(xdut.xbootyn.xcb.1)=1.479315
.ic v(xdut.xbootyp.cbot)=0.834998 v(xdut.xbootyp.ctop)=1.936187 v(xdut.xbootyp.gate)=1.936184 v(xdut.xbootyp.gmid)=0.98401
.ic v(xdut.xbootyp.ngate)=0.834998 v(xdut.xbootyp.smpb)=0 v(xdut.xbootyp.xcb.1)=1.936187 v(xdut.xclkbuf.net1)={vdd}
.ic v(xdut.xclkgate.net2)=0 v(xdut.xclkgate.net4)={vdd} v(xdut.xcomp1.dl)=0.000004 v(xdut.xcomp1.dr)=0.000004
.ic v(xdut.xcomp1.latb)=0 v(xdut.xcomp1.qb)=0 v(xdut.xcomp1.tail)=0.000003 v(xdut.xcomp1.top)={vdd}
.ic v(xdut.xcomp1.x1.net2)={vdd} v(xdut.xcomp1.x1.net3)={vdd} v(xdut.xcomp1.x2.net1)=0.611536 v(xdut.xcomp1.xl)={vdd}
.ic v(xdut.xcomp1.xlb)=0 v(xdut.xcomp1.xr)=0 v(xdut.xcomp1.xrb)={vdd} v(xdut.xcomp2.dl)=0.000009
.ic v(xdut.xcomp2.dr)=0.00001 v(xdut.xcomp2.latb)=0 v(xdut.xcomp2.qb)=0 v(xdut.xcomp2.tail)=0.000009
.ic v(xdut.xcomp2.top)={vdd} v(xdut.xcomp2.x1.net2)={vdd} v(xdut.xcomp2.x1.net3)={vdd} v(xdut.xcomp2.x2.net1)=0.611518
.ic v(xdut.xcomp2.xl)={vdd} v(xdut.xcomp2.xlb)=0 v(xdut.xcomp2.xr)=0 v(xdut.xcomp2.xrb)={vdd}
.ic v(xdut.xcomp3.dl)=0.000012 v(xdut.xcomp3.dr)=0.000013 v(xdut.xcomp3.latb)=0 v(xdut.xcomp3.qb)=0
.ic v(xdut.xcomp3.tail)=0.000011 v(xdut.xcomp3.top)={vdd} v(xdut.xcomp3.x1.net2)={vdd} v(xdut.xcomp3.x1.net3)={vdd}
.ic v(xdut.xcomp3.x2.net1)=0.611501 v(xdut.xcomp3.xl)={vdd} v(xdut.xcomp3.xlb)=0 v(xdut.xcomp3.xr)=0
.ic v(xdut.xcomp3.xrb)={vdd} v(xdut.xcomp4.dl)=0.000012 v(xdut.xcomp4.dr)=0.000013 v(xdut.xcomp4.latb)=0
.ic v(xdut.xcomp4.qb)=0 v(xdut.xcomp4.tail)=0.000011 v(xdut.xcomp4.top)={vdd} v(xdut.xcomp4.x1.net2)={vdd}
.ic v(xdut.xcomp4.x1.net3)={vdd} v(xdut.xcomp4.x2.net1)=0.61151 v(xdut.xcomp4.xl)={vdd} v(xdut.xcomp4.xlb)=0
.ic v(xdut.xcomp4.xr)=0 v(xdut.xcomp4.xrb)={vdd} v(xdut.xcomp5.dl)=0.000009 v(xdut.xcomp5.dr)=0.00001
.ic v(xdut.xcomp5.latb)=0 v(xdut.xcomp5.qb)=0 v(xdut.xcomp5.tail)=0.000009 v(xdut.xcomp5.top)={vdd}
.ic v(xdut.xcomp5.x1.net2)={vdd} v(xdut.xcomp5.x1.net3)={vdd} v(xdut.xcomp5.x2.net1)=0.611497 v(xdut.xcomp5.xl)={vdd}
.ic v(xdut.xcomp5.xlb)=0 v(xdut.xcomp5.xr)=0 v(xdut.xcomp5.xrb)={vdd} v(xdut.xcomp6.dl)=0.000003
.ic v(xdut.xcomp6.dr)=0.000004 v(xdut.xcomp6.latb)=0 v(xdut.xcomp6.qb)=0 v(xdut.xcomp6.tail)=0.000003
.ic v(xdut.xcomp6.top)={vdd} v(xdut.xcomp6.x1.net2)={vdd} v(xdut.xcomp6.x1.net3)={vdd} v(xdut.xcomp6.x2.net1)=0.611455
.ic v(xdut.xcomp6.xl)={vdd} v(xdut.xcomp6.xlb)=0 v(xdut.xcomp6.xr)=0 v(xdut.xcomp6.xrb)={vdd}
.ic v(xdut.xcrefn.1)=0.349997 v(xdut.xcrefp.1)=0.849997 v(xdut.xdacdrv.ampn)=0.000002 v(xdut.xdacdrv.da)={vdd}
.ic v(xdut.xdacdrv.db)={vdd} v(xdut.xdacdrv.donen)=0 v(xdut.xdacdrv.donend)=0 v(xdut.xdacdrv.u1)=0.000002
.ic v(xdut.xdacdrv.u2)=0.000002 v(xdut.xdacdrv.u3)=0.000002 v(xdut.xdacdrv.u4)=0.000002 v(xdut.xdacdrv.u5)=0.000002
.ic v(xdut.xdacdrv.u6)=0.000002 v(xdut.xdacdrv.x1.net2)=0 v(xdut.xdacdrv.x1.net4)={vdd} v(xdut.xdacdrv.x10.net2)=0
.ic v(xdut.xdacdrv.x10.net4)=0 v(xdut.xdacdrv.x11.net2)=0.951094 v(xdut.xdacdrv.x11.net4)={vdd} v(xdut.xdacdrv.x12.net1)={vdd}
.ic v(xdut.xdacdrv.x12.net2)=0.949925 v(xdut.xdacdrv.x12.net3)={vdd} v(xdut.xdacdrv.x13.net2)=0 v(xdut.xdacdrv.x13.net4)=0
.ic v(xdut.xdacdrv.x14.net2)=0.951095 v(xdut.xdacdrv.x14.net4)={vdd} v(xdut.xdacdrv.x15.net1)={vdd} v(xdut.xdacdrv.x15.net2)=0.949925
.ic v(xdut.xdacdrv.x15.net3)={vdd} v(xdut.xdacdrv.x16.net2)=0 v(xdut.xdacdrv.x16.net4)=0 v(xdut.xdacdrv.x17.net2)=0.951095
.ic v(xdut.xdacdrv.x17.net4)={vdd} v(xdut.xdacdrv.x18.net1)={vdd} v(xdut.xdacdrv.x18.net2)=0.949925 v(xdut.xdacdrv.x18.net3)={vdd}
.ic v(xdut.xdacdrv.x19.net2)=0 v(xdut.xdacdrv.x19.net4)={vdd} v(xdut.xdacdrv.x2.net2)=0 v(xdut.xdacdrv.x2.net4)={vdd}
.ic v(xdut.xdacdrv.x20.net2)=0.555194 v(xdut.xdacdrv.x20.net4)={vdd} v(xdut.xdacdrv.x21.net1)=0 v(xdut.xdacdrv.x21.net2)=0.553891
.ic v(xdut.xdacdrv.x21.net3)={vdd} v(xdut.xdacdrv.x22.net2)=0 v(xdut.xdacdrv.x22.net4)={vdd} v(xdut.xdacdrv.x23.net2)=0.555194
.ic v(xdut.xdacdrv.x23.net4)={vdd} v(xdut.xdacdrv.x24.net1)=0 v(xdut.xdacdrv.x24.net2)=0.553891 v(xdut.xdacdrv.x24.net3)={vdd}
.ic v(xdut.xdacdrv.x25.net2)=0 v(xdut.xdacdrv.x25.net4)={vdd} v(xdut.xdacdrv.x26.net2)=0.555194 v(xdut.xdacdrv.x26.net4)={vdd}
.ic v(xdut.xdacdrv.x27.net1)=0 v(xdut.xdacdrv.x27.net2)=0.553891 v(xdut.xdacdrv.x27.net3)={vdd} v(xdut.xdacdrv.x3.net2)=0
.ic v(xdut.xdacdrv.x3.net4)={vdd} v(xdut.xdacdrv.x41.net1)=0.314418 v(xdut.xdacdrv.x42.net1)=0.314386 v(xdut.xdacdrv.x43.net1)=0.314353
.ic v(xdut.xdacdrv.x44.net1)=0.314632 v(xdut.xdacdrv.x45.net1)=0.314616 v(xdut.xdacdrv.x46.net1)=0.314656 v(xdut.xdacdrv.x50.net2)={vdd}
.ic v(xdut.xdacdrv.x50.net3)={vdd} v(xdut.xdacdrv.x51.net2)={vdd} v(xdut.xdacdrv.x51.net3)={vdd} v(xdut.xdacdrv.x52.net1)=0
.ic v(xdut.xdacdrv.x53.net1)={vdd} v(xdut.xdacdrv.x53.net2)=0 v(xdut.xdacdrv.x53.net3)={vdd} v(xdut.xdacdrv.x54.net1)=0.31459
.ic v(xdut.xdacdrv.x55.net2)={vdd} v(xdut.xdacdrv.x55.net3)={vdd} v(xdut.xdacdrv.z1)=0 v(xdut.xdacdrv.z2)=0
.ic v(xdut.xdacdrv.z3)=0 v(xdut.xdbuf0.net1)=0 v(xdut.xdbuf1.net1)=0 v(xdut.xdbuf2.net1)=0
.ic v(xdut.xdbuf3.net1)=0 v(xdut.xdbuf4.net1)=0 v(xdut.xdbuf5.net1)=0 v(xdut.xenbuf.net1)=0
.ic v(xdut.xladder.pdb)={vdd} v(xdut.xladder.tap0)=0.355337 v(xdut.xladder.tap1)=0.384195 v(xdut.xladder.tap10)=0.651686
.ic v(xdut.xladder.tap12)=0.714589 v(xdut.xladder.tap14)=0.778632 v(xdut.xladder.tap15)=0.810891 v(xdut.xladder.tap16)=0.84315
.ic v(xdut.xladder.tap2)=0.413053 v(xdut.xladder.tap4)=0.471112 v(xdut.xladder.tap6)=0.530042 v(xdut.xladder.tap8)=0.59017
.ic v(xdut.xladder.xc11.1)=0.682806 v(xdut.xladder.xc13.1)=0.746373 v(xdut.xladder.xc3.1)=0.441911 v(xdut.xladder.xc5.1)=0.500312
.ic v(xdut.xladder.xc7.1)=0.559773 v(xdut.xladder.xc9.1)=0.620567 v(xdut.xladder.xr1.dt)=0 v(xdut.xladder.xr10.dt)=0
.ic v(xdut.xladder.xr11.dt)=0 v(xdut.xladder.xr12.dt)=0 v(xdut.xladder.xr13.dt)=0 v(xdut.xladder.xr14.dt)=0
.ic v(xdut.xladder.xr15.dt)=0 v(xdut.xladder.xr16.dt)=0 v(xdut.xladder.xr2.dt)=0 v(xdut.xladder.xr3.dt)=0
.ic v(xdut.xladder.xr4.dt)=0 v(xdut.xladder.xr5.dt)=0 v(xdut.xladder.xr6.dt)=0 v(xdut.xladder.xr7.dt)=0
.ic v(xdut.xladder.xr8.dt)=0 v(xdut.xladder.xr9.dt)=0 v(xdut.xopamp.an)=1.012991 v(xdut.xopamp.ap)=1.012804
.ic v(xdut.xopamp.cge)=-0.000019 v(xdut.xopamp.cgx)=0.916388 v(xdut.xopamp.cgy)=-0.000024 v(xdut.xopamp.cmctl)=0.325543
.ic v(xdut.xopamp.cmsense)=0.325511 v(xdut.xopamp.den)=0.418595 v(xdut.xopamp.dep)=0.418451 v(xdut.xopamp.dxn)=0.556535
.ic v(xdut.xopamp.dxp)=0.55697 v(xdut.xopamp.dyn)=0.470731 v(xdut.xopamp.dyp)=0.476324 v(xdut.xopamp.extb)={vdd}
.ic v(xdut.xopamp.fan)=0.325513 v(xdut.xopamp.fap)=0.325511 v(xdut.xopamp.fbn)=0.33702 v(xdut.xopamp.fbp)=0.33702
.ic v(xdut.xopamp.gan)=0.396658 v(xdut.xopamp.gap)=0.777442 v(xdut.xopamp.gbn)=0.599985 v(xdut.xopamp.gbp)=0.599985
.ic v(xdut.xopamp.nbias)=0.27617 v(xdut.xopamp.ns2)=0.331594 v(xdut.xopamp.o1n)=0.720054 v(xdut.xopamp.o1p)=0.712929
.ic v(xdut.xopamp.parkall)=0 v(xdut.xopamp.parkall_b)={vdd} v(xdut.xopamp.parkcm)=0 v(xdut.xopamp.parkcm_b)={vdd}
.ic v(xdut.xopamp.pdb)={vdd} v(xdut.xopamp.qr)=0.146323 v(xdut.xopamp.r1)=0.700399 v(xdut.xopamp.r2)=0.569749
.ic v(xdut.xopamp.r2b)=0.506885 v(xdut.xopamp.r3)=1.010099 v(xdut.xopamp.rv)=0.141559 v(xdut.xopamp.sn)=0.149411
.ic v(xdut.xopamp.sp)=0.163704 v(xdut.xopamp.srce)=0.401889 v(xdut.xopamp.srcx)=0.210108 v(xdut.xopamp.srcy)=0.429482
.ic v(xdut.xopamp.tail)=0.185152 v(xdut.xopamp.tailb)=0.175617 v(xdut.xopamp.txb)=0.000005 v(xdut.xopamp.tyb)={vdd}
.ic v(xdut.xopamp.vbc)=0.916393 v(xdut.xopamp.vbr)=0.917351 v(xdut.xopamp.vcs2)=0.492969 v(xdut.xopamp.vnom)=0.337002
.ic v(xdut.xopamp.vpb)=0.673401 v(xdut.xopamp.vpbb)=0.547246 v(xdut.xopamp.vpc)=0.482686 v(xdut.xopamp.vpcb)=0.465651
.ic v(xdut.xopamp.vpl)=0.714635 v(xdut.xopamp.vplb)=0.56814 v(xdut.xopamp.x5_net1)={vdd} v(xdut.xopamp.x7_net1)=0
.ic v(xdut.xopamp.xp0.dt)=0 v(xdut.xopamp.xp1.1)=0.325511 v(xdut.xopamp.xp10.1)=0.720054 v(xdut.xopamp.xp11.1)=0.720054
.ic v(xdut.xopamp.xp12.1)=0.712929 v(xdut.xopamp.xp13.1)=0.712929 v(xdut.xopamp.xp14.1)=0.712929 v(xdut.xopamp.xp15.1)=0.712929
.ic v(xdut.xopamp.xp16.dt)=0 v(xdut.xopamp.xp17.dt)=0 v(xdut.xopamp.xp18.1)=0.917351 v(xdut.xopamp.xp19.1)=0.492969
.ic v(xdut.xopamp.xp2.1)=0.325511 v(xdut.xopamp.xp20.dt)=0 v(xdut.xopamp.xp21.dt)=0 v(xdut.xopamp.xp22.dt)=0
.ic v(xdut.xopamp.xp23.1)=0.482686 v(xdut.xopamp.xp24.dt)=0 v(xdut.xopamp.xp3.1)=0.325513 v(xdut.xopamp.xp4.1)=0.325511
.ic v(xdut.xopamp.xp5.1)=0.33702 v(xdut.xopamp.xp6.1)=0.33702 v(xdut.xopamp.xp7.1)=0.27617 v(xdut.xopamp.xp8.1)=0.720054
.ic v(xdut.xopamp.xp9.1)=0.720054 v(xdut.xopamp.xreg_pg)=0.750328 v(xdut.xopamp.xreg_ps)=1.197819 v(xdut.xopamp.xreg_tail)=0.576622
.ic v(xdut.xopamp.zn)=0.396803 v(xdut.xopamp.zp)=0.777534 v(xdut.xphabuf.net1)=0 v(xdut.xphases.b)={vdd}
.ic v(xdut.xphases.bf)={vdd} v(xdut.xphases.bfn)=0 v(xdut.xphases.bn)=0 v(xdut.xphases.c)=0
.ic v(xdut.xphases.c1)=0 v(xdut.xphases.c2)=0 v(xdut.xphases.cd)=0 v(xdut.xphases.cg)=0
.ic v(xdut.xphases.cg1)=0 v(xdut.xphases.cg2)=0 v(xdut.xphases.cg3)=0 v(xdut.xphases.cgd)=0
.ic v(xdut.xphases.cs)=0 v(xdut.xphases.en)={vdd} v(xdut.xphases.hh)=0 v(xdut.xphases.hi)=0
.ic v(xdut.xphases.hid)=0 v(xdut.xphases.hl)=0 v(xdut.xphases.latn)=0 v(xdut.xphases.lo)={vdd}
.ic v(xdut.xphases.px)={vdd} v(xdut.xphases.pxa)={vdd} v(xdut.xphases.pxd)={vdd} v(xdut.xphases.pxe)={vdd}
.ic v(xdut.xphases.pxg)={vdd} v(xdut.xphases.pxs)={vdd} v(xdut.xphases.pxt)={vdd} v(xdut.xphases.py)=0
.ic v(xdut.xphases.pya)=0 v(xdut.xphases.pyd)=0 v(xdut.xphases.pye)=0 v(xdut.xphases.pyg)=0
.ic v(xdut.xphases.pys)=0 v(xdut.xphases.pyt)=0 v(xdut.xphases.rdy1)={vdd} v(xdut.xphases.rdy1n)=0
.ic v(xdut.xphases.rdy3)={vdd} v(xdut.xphases.rdy3n)=0 v(xdut.xphases.rdy4)={vdd} v(xdut.xphases.rdy4n)=0
.ic v(xdut.xphases.rdy5)={vdd} v(xdut.xphases.rdy5n)=0 v(xdut.xphases.ready_outn)=0 v(xdut.xphases.sx)=0
.ic v(xdut.xphases.sy)=0 v(xdut.xphases.tn)=0.000002 v(xdut.xphases.x0.clkb)={vdd} v(xdut.xphases.x0.clkbb)=0
.ic v(xdut.xphases.x0.int_gate)={vdd} v(xdut.xphases.x0.net1)=0 v(xdut.xphases.x0.net2)=0 v(xdut.xphases.x0.net3)={vdd}
.ic v(xdut.xphases.x0.net4)=0.21897 v(xdut.xphases.x0.net5)=0.895864 v(xdut.xphases.x0.net6)=0.582762 v(xdut.xphases.x0.net7)=0
.ic v(xdut.xphases.x1.net1)={vdd} v(xdut.xphases.x10.net2)=-0.126451 v(xdut.xphases.x10.net4)={vdd} v(xdut.xphases.x11.net1)={vdd}
.ic v(xdut.xphases.x12.db)=0 v(xdut.xphases.x12.gnb)={vdd} v(xdut.xphases.x12.gnbb)=0 v(xdut.xphases.x12.net116)=0
.ic v(xdut.xphases.x12.net59)={vdd} v(xdut.xphases.x12.net61)=0.892256 v(xdut.xphases.x12.net89)=-0.141994 v(xdut.xphases.x12.net92)={vdd}
.ic v(xdut.xphases.x12.qint)={vdd} v(xdut.xphases.x12.qint_b)=0 v(xdut.xphases.x14.net1)={vdd} v(xdut.xphases.x14.net2)=0
.ic v(xdut.xphases.x14.net3)={vdd} v(xdut.xphases.x15.net1)=-0.145194 v(xdut.xphases.x15.net2)={vdd} v(xdut.xphases.x15.net3)=0
.ic v(xdut.xphases.x16.net1)=0 v(xdut.xphases.x16.net2)={vdd} v(xdut.xphases.x16.net3)=0 v(xdut.xphases.x17.net1)={vdd}
.ic v(xdut.xphases.x17.net2)=0 v(xdut.xphases.x17.net3)={vdd} v(xdut.xphases.x18.net2)={vdd} v(xdut.xphases.x18.net3)={vdd}
.ic v(xdut.xphases.x2.clkneg)={vdd} v(xdut.xphases.x2.clkpos)=0 v(xdut.xphases.x2.db)={vdd} v(xdut.xphases.x2.net1)=0
.ic v(xdut.xphases.x2.net10)=0 v(xdut.xphases.x2.net11)=0 v(xdut.xphases.x2.net12)=0.886628 v(xdut.xphases.x2.net2)=0.000001
.ic v(xdut.xphases.x2.net3)={vdd} v(xdut.xphases.x2.net4)=0 v(xdut.xphases.x2.net5)={vdd} v(xdut.xphases.x2.net6)={vdd}
.ic v(xdut.xphases.x2.net7)={vdd} v(xdut.xphases.x2.net8)=0 v(xdut.xphases.x2.net9)=-0.143409 v(xdut.xphases.x20.net1)=0
.ic v(xdut.xphases.x20.net2)={vdd} v(xdut.xphases.x20.net3)=0 v(xdut.xphases.x21.net1)=0 v(xdut.xphases.x21.net2)={vdd}
.ic v(xdut.xphases.x21.net3)=0 v(xdut.xphases.x22.net1)=0 v(xdut.xphases.x22.net2)={vdd} v(xdut.xphases.x22.net3)=0
.ic v(xdut.xphases.x23.net1)=0 v(xdut.xphases.x23.net2)={vdd} v(xdut.xphases.x23.net3)=0 v(xdut.xphases.x24.net2)=0
.ic v(xdut.xphases.x24.net4)=0 v(xdut.xphases.x25.net2)=0 v(xdut.xphases.x25.net4)={vdd} v(xdut.xphases.x26.net2)=0
.ic v(xdut.xphases.x26.net4)=0 v(xdut.xphases.x27.net2)=0.792833 v(xdut.xphases.x27.net3)={vdd} v(xdut.xphases.x28.net2)=0
.ic v(xdut.xphases.x28.net4)={vdd} v(xdut.xphases.x29.net2)=0 v(xdut.xphases.x29.net3)=0.814169 v(xdut.xphases.x3.clkneg)={vdd}
.ic v(xdut.xphases.x3.clkpos)=0 v(xdut.xphases.x3.db)=0 v(xdut.xphases.x3.net1)=0 v(xdut.xphases.x3.net10)=0
.ic v(xdut.xphases.x3.net11)=0 v(xdut.xphases.x3.net12)=0.96777 v(xdut.xphases.x3.net2)=0 v(xdut.xphases.x3.net3)={vdd}
.ic v(xdut.xphases.x3.net4)={vdd} v(xdut.xphases.x3.net5)={vdd} v(xdut.xphases.x3.net6)=0 v(xdut.xphases.x3.net7)=0.593714
.ic v(xdut.xphases.x3.net8)=0 v(xdut.xphases.x3.net9)=0 v(xdut.xphases.x30.net1)=0 v(xdut.xphases.x30.net2)={vdd}
.ic v(xdut.xphases.x30.net3)=0 v(xdut.xphases.x31.net1)=0 v(xdut.xphases.x31.net2)={vdd} v(xdut.xphases.x31.net3)=0
.ic v(xdut.xphases.x32.net2)=0 v(xdut.xphases.x32.net4)={vdd} v(xdut.xphases.x4.net1)=0 v(xdut.xphases.x40.net1)={vdd}
.ic v(xdut.xphases.x40.net2)=0 v(xdut.xphases.x40.net3)={vdd} v(xdut.xphases.x41.net1)={vdd} v(xdut.xphases.x41.net2)=0
.ic v(xdut.xphases.x41.net3)={vdd} v(xdut.xphases.x42.net1)={vdd} v(xdut.xphases.x42.net2)=0 v(xdut.xphases.x42.net3)={vdd}
.ic v(xdut.xphases.x43.net1)={vdd} v(xdut.xphases.x43.net2)=0 v(xdut.xphases.x43.net3)={vdd} v(xdut.xphases.x44.net2)=-0.119474
.ic v(xdut.xphases.x44.net4)={vdd} v(xdut.xphases.x45.net2)=0.502164 v(xdut.xphases.x45.net4)={vdd} v(xdut.xphases.x46.net2)=0.890473
.ic v(xdut.xphases.x46.net4)={vdd} v(xdut.xphases.x47.net2)={vdd} v(xdut.xphases.x47.net3)={vdd} v(xdut.xphases.x48.net2)=0
.ic v(xdut.xphases.x48.net4)=0 v(xdut.xphases.x49.net2)={vdd} v(xdut.xphases.x49.net3)={vdd} v(xdut.xphases.x5.net2)=0
.ic v(xdut.xphases.x5.net4)=0 v(xdut.xphases.x50.net1)={vdd} v(xdut.xphases.x50.net2)=0 v(xdut.xphases.x50.net3)={vdd}
.ic v(xdut.xphases.x51.net1)={vdd} v(xdut.xphases.x51.net2)=0 v(xdut.xphases.x51.net3)={vdd} v(xdut.xphases.x52.net2)=0.501775
.ic v(xdut.xphases.x52.net4)={vdd} v(xdut.xphases.x6.net2)=0 v(xdut.xphases.x6.net4)={vdd} v(xdut.xphases.x7.net1)={vdd}
.ic v(xdut.xphases.x7.net2)=0 v(xdut.xphases.x7.net3)={vdd} v(xdut.xphases.x70.net2)={vdd} v(xdut.xphases.x70.net3)={vdd}
.ic v(xdut.xphases.x71.net1)=0.29161 v(xdut.xphases.x72.net1)={vdd} v(xdut.xphases.x72.net2)=0.891308 v(xdut.xphases.x72.net3)={vdd}
.ic v(xdut.xphases.x73.net1)=0 v(xdut.xphases.x75.net2)=0 v(xdut.xphases.x75.net4)={vdd} v(xdut.xphases.x76.net2)=0
.ic v(xdut.xphases.x76.net4)=0 v(xdut.xphases.x77.net2)=0 v(xdut.xphases.x77.net4)={vdd} v(xdut.xphases.x8.net1)={vdd}
.ic v(xdut.xphases.x8.net2)=0 v(xdut.xphases.x8.net3)={vdd} v(xdut.xphases.x80.net1)={vdd} v(xdut.xphases.x80.net2)=0
.ic v(xdut.xphases.x80.net3)={vdd} v(xdut.xphases.x81.net1)={vdd} v(xdut.xphases.x81.net2)=0 v(xdut.xphases.x81.net3)={vdd}
.ic v(xdut.xphases.x82.net1)={vdd} v(xdut.xphases.x82.net2)=0 v(xdut.xphases.x82.net3)={vdd} v(xdut.xphases.x83.net1)={vdd}
.ic v(xdut.xphases.x83.net2)=0 v(xdut.xphases.x83.net3)={vdd} v(xdut.xphases.x84.clkneg)={vdd} v(xdut.xphases.x84.clkpos)=0
.ic v(xdut.xphases.x84.db)=0 v(xdut.xphases.x84.net1)=0 v(xdut.xphases.x84.net10)=0 v(xdut.xphases.x84.net11)=0
.ic v(xdut.xphases.x84.net12)=0.966081 v(xdut.xphases.x84.net2)=0 v(xdut.xphases.x84.net3)={vdd} v(xdut.xphases.x84.net4)={vdd}
.ic v(xdut.xphases.x84.net5)={vdd} v(xdut.xphases.x84.net6)=0 v(xdut.xphases.x84.net7)=0.595242 v(xdut.xphases.x84.net8)=0
.ic v(xdut.xphases.x84.net9)=0 v(xdut.xphases.x85.clkneg)={vdd} v(xdut.xphases.x85.clkpos)=0 v(xdut.xphases.x85.db)=0
.ic v(xdut.xphases.x85.net1)=0 v(xdut.xphases.x85.net10)=0 v(xdut.xphases.x85.net11)=0 v(xdut.xphases.x85.net12)=0.957777
.ic v(xdut.xphases.x85.net2)=0 v(xdut.xphases.x85.net3)={vdd} v(xdut.xphases.x85.net4)={vdd} v(xdut.xphases.x85.net5)={vdd}
.ic v(xdut.xphases.x85.net6)=0 v(xdut.xphases.x85.net7)=0.602986 v(xdut.xphases.x85.net8)=0 v(xdut.xphases.x85.net9)=0
.ic v(xdut.xphases.x86.net1)={vdd} v(xdut.xphases.x86.net3)=0.395907 v(xdut.xphases.x86.net5)={vdd} v(xdut.xphases.x86.net6)={vdd}
.ic v(xdut.xphases.x88.clkneg)={vdd} v(xdut.xphases.x88.clkpos)=0 v(xdut.xphases.x88.db)=0 v(xdut.xphases.x88.net1)=0
.ic v(xdut.xphases.x88.net10)=0 v(xdut.xphases.x88.net11)=0 v(xdut.xphases.x88.net12)=0.96426 v(xdut.xphases.x88.net2)=0
.ic v(xdut.xphases.x88.net3)={vdd} v(xdut.xphases.x88.net4)={vdd} v(xdut.xphases.x88.net5)={vdd} v(xdut.xphases.x88.net6)=0
.ic v(xdut.xphases.x88.net7)=0.596908 v(xdut.xphases.x88.net8)=0 v(xdut.xphases.x88.net9)=0 v(xdut.xphases.x89.clkneg)={vdd}
.ic v(xdut.xphases.x89.clkpos)=0 v(xdut.xphases.x89.db)=0 v(xdut.xphases.x89.net1)=0 v(xdut.xphases.x89.net10)=0
.ic v(xdut.xphases.x89.net11)=0 v(xdut.xphases.x89.net12)=0.962288 v(xdut.xphases.x89.net2)=0 v(xdut.xphases.x89.net3)={vdd}
.ic v(xdut.xphases.x89.net4)={vdd} v(xdut.xphases.x89.net5)={vdd} v(xdut.xphases.x89.net6)=0 v(xdut.xphases.x89.net7)=0.598734
.ic v(xdut.xphases.x89.net8)=0 v(xdut.xphases.x89.net9)=0 v(xdut.xphases.x9.net1)={vdd} v(xdut.xphases.x9.net2)=0
.ic v(xdut.xphases.x9.net3)={vdd} v(xdut.xphases.x90.clkneg)={vdd} v(xdut.xphases.x90.clkpos)=0 v(xdut.xphases.x90.db)=0
.ic v(xdut.xphases.x90.net1)=0 v(xdut.xphases.x90.net10)=0 v(xdut.xphases.x90.net11)=0 v(xdut.xphases.x90.net12)=0.960135
.ic v(xdut.xphases.x90.net2)=0 v(xdut.xphases.x90.net3)={vdd} v(xdut.xphases.x90.net4)={vdd} v(xdut.xphases.x90.net5)={vdd}
.ic v(xdut.xphases.x90.net6)=0 v(xdut.xphases.x90.net7)=0.60075 v(xdut.xphases.x90.net8)=0 v(xdut.xphases.x90.net9)=0
.ic v(xdut.xrdybuf.net1)=0 v(xdut.xreadybuf.net1)=0 v(xdut.xrunbuf.net1)=0 v(xdut.xseq._00_)=0
.ic v(xdut.xseq._01_)={vdd} v(xdut.xseq._02_)={vdd} v(xdut.xseq._03_)=0 v(xdut.xseq._04_)={vdd}
.ic v(xdut.xseq._05_)={vdd} v(xdut.xseq._06_)={vdd} v(xdut.xseq._07_)=0 v(xdut.xseq._08_)={vdd}
.ic v(xdut.xseq._09_)={vdd} v(xdut.xseq._10_)={vdd} v(xdut.xseq._11_)={vdd} v(xdut.xseq._12_)=0
.ic v(xdut.xseq._13_)={vdd} v(xdut.xseq._14_)=0 v(xdut.xseq._15_)=0 v(xdut.xseq.count_0)={vdd}
.ic v(xdut.xseq.count_1)={vdd} v(xdut.xseq.count_2)=0 v(xdut.xseq.count_3)={vdd} v(xdut.xseq.count_4)=0
.ic v(xdut.xseq.gate_enable)=0 v(xdut.xseq.gated_clk)=0 v(xdut.xseq.sync_0)={vdd} v(xdut.xseq.x_18_.net2)=0.578286
.ic v(xdut.xseq.x_18_.net4)={vdd} v(xdut.xseq.x_19_.b)=0 v(xdut.xseq.x_19_.net1)={vdd} v(xdut.xseq.x_20_.net2)=0
.ic v(xdut.xseq.x_20_.net4)=0 v(xdut.xseq.x_21_.net2)=0 v(xdut.xseq.x_21_.net3)=0 v(xdut.xseq.x_22_.net1)=0
.ic v(xdut.xseq.x_22_.net2)=0 v(xdut.xseq.x_22_.net3)={vdd} v(xdut.xseq.x_23_.net2)=0 v(xdut.xseq.x_23_.net4)=0
.ic v(xdut.xseq.x_24_.net1)=0 v(xdut.xseq.x_24_.net2)={vdd} v(xdut.xseq.x_25_.net2)=0.97692 v(xdut.xseq.x_25_.net3)=0.955739
.ic v(xdut.xseq.x_26_.net1)=0 v(xdut.xseq.x_26_.net14)=0.652147 v(xdut.xseq.x_27_.net1)={vdd} v(xdut.xseq.x_27_.net2)=0
.ic v(xdut.xseq.x_27_.net3)=0 v(xdut.xseq.x_28_.net1)=1.206631 v(xdut.xseq.x_29_.net1)=0 v(xdut.xseq.x_29_.net14)={vdd}
.ic v(xdut.xseq.x_30_.net1)=0.995539 v(xdut.xseq.x_31_.net1)=0.518917 v(xdut.xseq.x_31_.net2)=0 v(xdut.xseq.x_32_.net1)={vdd}
.ic v(xdut.xseq.x_32_.net2)=1.028438 v(xdut.xseq.x_32_.net3)=0 v(xdut.xseq.x_32_.net4)={vdd} v(xdut.xseq.x_33_.db)={vdd}
.ic v(xdut.xseq.x_33_.gate_b)=0 v(xdut.xseq.x_33_.gate_bb)={vdd} v(xdut.xseq.x_33_.net4)=0.230774 v(xdut.xseq.x_33_.net7)=0
.ic v(xdut.xseq.x_33_.net8)=0.59525 v(xdut.xseq.x_33_.net9)=0 v(xdut.xseq.x_33_.qint)=0 v(xdut.xseq.x_33_.qint_b)={vdd}
.ic v(xdut.xseq.x_34_.clkneg)={vdd} v(xdut.xseq.x_34_.clkpos)=0 v(xdut.xseq.x_34_.db)=0 v(xdut.xseq.x_34_.net1)=0
.ic v(xdut.xseq.x_34_.net10)=0 v(xdut.xseq.x_34_.net11)=0 v(xdut.xseq.x_34_.net12)=0.986835 v(xdut.xseq.x_34_.net2)=0
.ic v(xdut.xseq.x_34_.net3)={vdd} v(xdut.xseq.x_34_.net4)={vdd} v(xdut.xseq.x_34_.net5)={vdd} v(xdut.xseq.x_34_.net6)=0
.ic v(xdut.xseq.x_34_.net7)=0.687591 v(xdut.xseq.x_34_.net8)=0 v(xdut.xseq.x_34_.net9)=0 v(xdut.xseq.x_35_.clkneg)={vdd}
.ic v(xdut.xseq.x_35_.clkpos)=0 v(xdut.xseq.x_35_.db)=0 v(xdut.xseq.x_35_.net1)=0 v(xdut.xseq.x_35_.net10)=0
.ic v(xdut.xseq.x_35_.net11)=0 v(xdut.xseq.x_35_.net12)=0.98763 v(xdut.xseq.x_35_.net2)=0 v(xdut.xseq.x_35_.net3)={vdd}
.ic v(xdut.xseq.x_35_.net4)={vdd} v(xdut.xseq.x_35_.net5)={vdd} v(xdut.xseq.x_35_.net6)=0 v(xdut.xseq.x_35_.net7)=0.666199
.ic v(xdut.xseq.x_35_.net8)=0 v(xdut.xseq.x_35_.net9)=0 v(xdut.xseq.x_36_.clkneg)={vdd} v(xdut.xseq.x_36_.clkpos)=0
.ic v(xdut.xseq.x_36_.db)=0 v(xdut.xseq.x_36_.net1)=0 v(xdut.xseq.x_36_.net10)=0 v(xdut.xseq.x_36_.net11)=0
.ic v(xdut.xseq.x_36_.net12)=0.988392 v(xdut.xseq.x_36_.net2)=0 v(xdut.xseq.x_36_.net3)={vdd} v(xdut.xseq.x_36_.net4)={vdd}
.ic v(xdut.xseq.x_36_.net5)={vdd} v(xdut.xseq.x_36_.net6)=0 v(xdut.xseq.x_36_.net7)=0.653949 v(xdut.xseq.x_36_.net8)=0
.ic v(xdut.xseq.x_36_.net9)=0 v(xdut.xseq.x_37_.clkneg)={vdd} v(xdut.xseq.x_37_.clkpos)=0 v(xdut.xseq.x_37_.db)={vdd}
.ic v(xdut.xseq.x_37_.net1)={vdd} v(xdut.xseq.x_37_.net10)=0 v(xdut.xseq.x_37_.net11)=0 v(xdut.xseq.x_37_.net12)=0
.ic v(xdut.xseq.x_37_.net2)={vdd} v(xdut.xseq.x_37_.net3)=0.209259 v(xdut.xseq.x_37_.net4)=0 v(xdut.xseq.x_37_.net5)=0
.ic v(xdut.xseq.x_37_.net6)={vdd} v(xdut.xseq.x_37_.net7)={vdd} v(xdut.xseq.x_37_.net8)=0 v(xdut.xseq.x_37_.net9)=0.543034
.ic v(xdut.xseq.x_38_.clkneg)={vdd} v(xdut.xseq.x_38_.clkpos)=0 v(xdut.xseq.x_38_.db)=0 v(xdut.xseq.x_38_.net1)=0
.ic v(xdut.xseq.x_38_.net10)=0 v(xdut.xseq.x_38_.net11)=0 v(xdut.xseq.x_38_.net12)=0.989827 v(xdut.xseq.x_38_.net2)=0
.ic v(xdut.xseq.x_38_.net3)={vdd} v(xdut.xseq.x_38_.net4)={vdd} v(xdut.xseq.x_38_.net5)={vdd} v(xdut.xseq.x_38_.net6)=0
.ic v(xdut.xseq.x_38_.net7)=0.638942 v(xdut.xseq.x_38_.net8)=0 v(xdut.xseq.x_38_.net9)=0 v(xdut.xseq.x_39_.clkneg)={vdd}
.ic v(xdut.xseq.x_39_.clkpos)=0 v(xdut.xseq.x_39_.db)={vdd} v(xdut.xseq.x_39_.net1)={vdd} v(xdut.xseq.x_39_.net10)=0
.ic v(xdut.xseq.x_39_.net11)=0 v(xdut.xseq.x_39_.net12)=0 v(xdut.xseq.x_39_.net2)={vdd} v(xdut.xseq.x_39_.net3)=0.192526
.ic v(xdut.xseq.x_39_.net4)=0 v(xdut.xseq.x_39_.net5)=0 v(xdut.xseq.x_39_.net6)={vdd} v(xdut.xseq.x_39_.net7)={vdd}
.ic v(xdut.xseq.x_39_.net8)=0 v(xdut.xseq.x_39_.net9)=0.566732 v(xdut.xseq.x_40_.clkneg)={vdd} v(xdut.xseq.x_40_.clkpos)=0
.ic v(xdut.xseq.x_40_.db)=0 v(xdut.xseq.x_40_.net1)=0 v(xdut.xseq.x_40_.net10)=0 v(xdut.xseq.x_40_.net11)=0
.ic v(xdut.xseq.x_40_.net12)=0.982684 v(xdut.xseq.x_40_.net2)=0 v(xdut.xseq.x_40_.net3)={vdd} v(xdut.xseq.x_40_.net4)={vdd}
.ic v(xdut.xseq.x_40_.net5)={vdd} v(xdut.xseq.x_40_.net6)=0 v(xdut.xseq.x_40_.net7)=0.581705 v(xdut.xseq.x_40_.net8)=0
.ic v(xdut.xseq.x_40_.net9)=0 v(xdut.xseq.x_41_.clkneg)={vdd} v(xdut.xseq.x_41_.clkpos)=0 v(xdut.xseq.x_41_.db)=0
.ic v(xdut.xseq.x_41_.net1)=0 v(xdut.xseq.x_41_.net10)=0 v(xdut.xseq.x_41_.net11)=0 v(xdut.xseq.x_41_.net12)=0.981864
.ic v(xdut.xseq.x_41_.net2)=0 v(xdut.xseq.x_41_.net3)={vdd} v(xdut.xseq.x_41_.net4)={vdd} v(xdut.xseq.x_41_.net5)={vdd}
.ic v(xdut.xseq.x_41_.net6)=0 v(xdut.xseq.x_41_.net7)=0.582096 v(xdut.xseq.x_41_.net8)=0 v(xdut.xseq.x_41_.net9)=0
.ic v(xnextdly.net1)=0 v(xnextdly.net2)={vdd} v(xnextdly.net3)=0 v(xnextdrv.a)=0
.ic v(xnextdrv.b)=1.7 v(xnextdrv.inb)=0 v(xnextdrvd.a)=0 v(xnextdrvd.b)=1.7
.ic v(xnextdrvd.inb)=0
