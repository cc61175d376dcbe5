Design notes
============

Each failure met while designing, with its cause and the fix. Figures are
from the schematic unless a note says otherwise.

kb_opamp
--------

- The first pair came out in triode (9 mV of Vds) and the second stage at
  1.2 mA. In weak inversion the mirror ratios were 25 to 35% off, from
  finger-width effects and drain-voltage sensitivity. Uniform fingers (10 um
  NMOS, 5 um PMOS), recalibrated ratios and a resized cascode-bias resistor
  fixed it.
- The loop bench found no operating point and ngspice stalled in a transient
  one, because the differential loop is open at DC. The bench now closes DC
  through 1e9 H with half the output difference fed back, with nodesets.
- The common-mode margin read 253 and 425 degrees. An inductor and capacitor
  of the DC closure resonated near 5 Hz and gave a false crossing, and the
  phase unwrapped past 180 degrees. The crossing is now searched above 10 kHz
  and the principal phase is used.
- A0 was 57 to 63 dB at ss_hot with VCMI at 0.65 V, because the pair had only
  60 to 80 mV of Vds. VCMI moved to 0.60 V, the cascode bias was retargeted to
  about 0.14 V of pair Vds and the cascodes were widened.
- The loop bench now closes its loops through kb_banks and kb_bootsw
  (DR21) instead of its own capacitors and rppd stand-ins. The hold margin
  fell by about 2 degrees: 66.2 at tt, 69.6 at ss_cold, 70.6 at ss_hot and
  62.6 at ff_hot (runs alone, schematic).
- The PMOS cascode was in triode at ff_hot (0.18 V of Vsd against about
  0.24 V needed). Wider PMOS loads and cascodes and a 17 kohm instead of a
  22 kohm vpc resistor fixed it.
- Power-down drew 4.8 uA from VDD at ff_hot. NMOS mirror outputs at zero Vgs
  with the whole supply on the drain leak about 20 nA/um. Series switches in
  the stacks and two fewer pull-ups brought it to 0.44 uA.
- In the power-down run at ff_hot VCM supplied 3.56 uA (DR19). The park
  held the outputs at VCM, and the second-stage sinks (310 um NMOS, off)
  leaked 1.9 uA a side from there to VSS. In power-down the outputs now go
  to VSS through a 2 um NMOS from pd, and the transmission gate to VCM
  closes only while the op-amp is biased and parked (park and not pd). The
  block deck at ff_hot gives 0.013 uA from VCM.
- Amplify settles too slowly at ss_hot. In a six-period trace from the
  settled state (the mismatch deck with more vectors saved, run alone with
  tools/runblock.py) the amplify time constant was 4.0 ns, against 2.7 ns
  from the loop bench. The cascode gates of the paths are switched between
  vbc and VSS, so every bank change draws about 2 pF of gate charge from
  vbc, about 40 uA on average against 38 uA of bias, and vbc sat 70 to
  150 mV under its 0.83 V with the pair at 0.06 to 0.1 V of Vds. A 2 nF
  trial capacitor on vbc gave 3.44 ns. Not fixed yet; the attempt below
  did not land.
- Attempt 1 at the amplify settling: cascode gates kept on vbc, the idle
  path cut by its tail switch alone (its sources and drains float up behind
  it, charged only from the first-stage outputs), and the extra path's
  tail share raised from 240 to 540 um so that amplify has 1.5 times the
  current while hold keeps its 360 uA, with loads, cascodes, MPD, MFIX and
  MCM scaled to match. The trace gave 2.51 ns at ss_hot and the loop bench
  met every margin (pm_hold 62.1 deg at ff_hot, pm_amplify at least 82.6,
  pm_cm at least 48.6). The stage deck failed: 2 wrong levels and 2.36 mV
  at tt, 6 and 2.68 mV at ss_hot, 6 and 4.25 mV at ff_hot, and at ss_cold
  the run stopped at 1.58 us with 'timestep too small' after wrong codes.
  At each hold start the new path's pair source (0.44 V idle at ss_cold
  against 0.25 V active) and the extra path's source discharge into the
  tail instead of drawing from the first-stage outputs, whose common mode
  then rises to 0.82 V and leaves the loads without headroom, and the
  output overshoots by up to 150 mV in hold at ss_cold. The op-amp stays as
  it was. A keeper of 2 uA from nbias on each path's source, tried in the
  same trace, left the idle source at 0.425 V at ss_cold and the hold
  overshoot as it was (649 mV peak for a 472 mV hold), because at 1 uA a
  side the wide pair sits deep in weak inversion. It did give the loop
  bench an operating point without nodesets. Next: hold the idle source
  and drains near their working values with a switched replica, or keep
  the switched cascode gates and give vbc a driver that supplies the gate
  charge, then the trace at ss_cold before the stage deck.
- We built a switched block deck of the op-amp
  (``bench/blocks/kb_opamp_switched.spice``): kb_opamp with kb_banks and
  kb_bootsw, every phase a bench source at the edges that kb_edges gives at
  tt, and full-scale residues of both signs. On the old op-amp with VCMI at
  0.60 V it reproduced the stage's corner failure: 4.86 mV of residue error
  at ss_hot and 9.59 mV at ss_cold, vbc 82 mV under its unloaded value at
  each hold start and the pair at 65 mV of Vds at ss_hot. The deck runs in
  about 90 s.
- DR24 and DR30: vbc now comes from a regulator, kb_vbcreg, inside
  kb_opamp. The old diode stack only sets its reference, vbr. An NMOS pair
  at 20 uA with a 48 kohm load drives a 40 um PMOS pass device, a 20 uA
  bleed sets the lowest pass current and a 2500 x 4 um NMOS capacitor
  (about 100 pF) carries the gate charge at each hold start. The gate
  switches are a 16 um PMOS to vbc and the 1 um NMOS to VSS; the NMOS to
  vbc, which had no overdrive, is gone. In the switched deck the hold-start
  step is 5.8 to 6.4 mV at every corner (10 mV budget) and the pair keeps
  215 mV of Vds at ss_hot in operation. The regulator's unity-gain
  frequency is 2.4 to 7 MHz, so the step has recovered by only about
  1 mV 5 ns into hold, against the 2 mV that the plan asked for. The step
  is common to both sides of every cascode and the residues in the same
  deck stay within 0.71 mV, so we kept the slow loop with its 81 to 89
  degrees of margin (``bench/vbcreg.spice``).
- The regulator's load resistor sets the pass gate by its drop, which rises
  with the PTAT bias while the pass device's Vsg falls when hot. vbc
  therefore sits 37 mV under vbr at ss_cold and 27 mV over it at ff_hot.
  RC1 grew from 4.0 to 5.5 kohm, which moves vbr down by about 30 mV to
  give the NMOS cascode more Vds at the hot corners.
- Started from power-down, vbc took 495 ns at ss_cold to come within 5 mV
  of its final value, because the 5 pF on vbr settled through the 8 kohm
  of the old diode stack. vbr needs only a filter against the error
  amplifier's kick, so the capacitor is now 1 pF and vbc settles in 275 to
  329 ns. A pass device of twice the width gained only 20 ns and moved vbc
  up by 10 mV, so it stays at 40 um.
- DR25 and DR31: VCMI is 0.50 V. The DC sweep of ``bench/opamp_dc.spice``
  gives the pair 224 mV of Vds at ss_hot and the tails 186 mV (main) and
  162 mV (extra path) at ss_cold. At 0.52 V the extra path's tail had only
  96 mV at ss_cold, because its pair ran at about ten times the main pair's
  current density, so the extra pair grew from 44 to 176 um.
- In the switched deck the new vbc alone did not settle ss_cold: the hold
  that follows a full-scale residue of the other sign starts with about
  0.47 V across the summing nodes, the op-amp slewed for 13 ns and the hold
  ended 1.3 mV high (1.67 mV of residue error). The falling output was
  limited by the second stage's fixed sink current into the hold load.
  More first-stage current (1.3 times) made it worse (7.5 mV): the
  first-stage output rose to 0.97 V and the output overshot. A smaller
  Miller capacitor (0.8 times) gave 4.6 mV, and moving the extra path's
  turn-on 8 ns later broke the hold altogether. A second stage of 1.5 times
  the current (1.2 mA a side) gives 0.59 mV at ss_cold, 0.62 at ss_hot,
  0.44 at tt and 0.71 at ff_hot with hold errors under 0.13 mV, and the
  hold margin rose to 69.7 degrees at ff_hot. Twice the current rang again
  (1.25 mV). The op-amp now draws about 3.3 mA at tt.
- The stage decks at ss_hot and ss_cold with this op-amp (and the booster
  and phases of the previous landing) converted every level, but the
  residue error was 2.45 mV at ss_hot and 2.08 mV at ss_cold, with the
  output still moving by up to 6.6 mV over the last 5 ns of amplify. The
  largest errors followed the largest amplify steps (a hold of -0.33 V
  ending at a residue of +0.18 V), which the switched deck had not made,
  because its residues lay next to its hold values. Over the end of such an
  amplify the output settled with a time constant of 3.9 ns at ss_hot,
  against 2.6 ns that the loop crossover promises: the loop gain falls at
  only about 15 dB a decade between 20 and 100 MHz, because the nulling
  resistor's zero sits near the amplify crossover and leaves a slow
  pole-zero pair. The switched deck now makes that step in bank X (1.62 mV
  of error at ss_hot before the fix). A larger Rz moved the zero down and
  made it worse (1.13 mV at 800 ohm with 0.8 times Cc). Cc of 2.45 pF
  instead of 2.7 pF with Rz of 400 ohm instead of 503 ohm gives 0.40 mV at
  ss_hot and 0.44 mV at ss_cold in that case, and keeps 65.2 degrees of
  hold margin at ff_hot. 0.8 times Cc, or 0.9 times with 300 ohm, settled
  better but left 62 degrees, too little for the extracted core.
- A0 over +-0.5 V of output stays under the 80 dB that the residue budget
  assumed at the hot corners: 72.7 dB in hold and 77.8 dB in amplify at
  ss_hot and ff_hot, against 81.1 and 84.8 dB at ss_cold. The hold is
  lower because the extra path's cascode also loads the first-stage
  outputs. Three attempts are recorded. (1) vbr 30 mV lower and the extra
  pair wider: hold 72.9 dB at ff_hot. (2) NMOS cascodes of 280 x 0.7 um
  instead of 200 x 0.5 um: their Vgs rose and took the Vds, 73.2 dB. (3)
  Second-stage PMOS of 0.45 um (75.5 dB, but the hold margin fell to 58.3
  degrees) or PMOS loads and cascodes of 0.5 um (74.2 dB, common-mode
  margin 45.5 degrees). The row ``opamp_a0`` stays unmet; the residue
  error, which it protects, is met in the switched deck with the finite
  gain included.

kb_banks
--------

- The CS bottom-plate switch and the CF2 to CF4 output switches opened on
  the same hld edge. Their channel charge moved the summing node while CS was
  still tied to VCM, so CS kept a charge that depended on the held value
  (-1.8 to +1.4 mV of residue error at tt with an ideal amplifier in the
  block bench). The CS switch now has its own phase, hcs, that opens about
  0.3 ns before hld, and the error is -0.30 to +0.20 mV (-0.48 to +0.16 mV at
  ss_cold).
- DR22: when a bank starts sampling, its CS bottom plates step from VCM to
  the line and kick the summing node (66 mV at a -0.5 V input, ss_cold).
  The reset switch is now 28 um (92 ohm at ss_cold with VBST at 1.5 V,
  budget 100). In a block deck of bank X with its input switches and the
  op-amp's idle pair, the kick has decayed to under 1 uV at the sampling
  instant 47 ns later, over -0.5 to +0.5 V of input.

- The first drawing extended every port track to the left edge of the
  banks, so the summing nodes ran beside the outputs and the DAC gate lines
  for about 1 mm. The extracted netlist showed 51 fF from syp to voutp, a
  stray feedback capacitance of bank Y alone of about 0.3% of CF, 88 fF from
  sxp to syp and 95 fF between the two banks' CS bottom plates. The summing
  nodes are now labelled on their TopMetal buses and enter the channel only
  at their reset switches, with the X bus 9.5 um beyond the Y bus
  (syp-voutp 3 fF, sxp-syp 31 fF), and the CS bottom-plate tracks keep 2 um
  from their neighbours (bcsxp-bcsyp 21 fF).
- The schematic's wire-load estimates are ideal capacitors, which the kit's
  LVS refuses, so LVS compares the drawing with the netlist less its Cw
  lines (``layout/kb_banks_lvs_netlist.py``). The extracted wiring is heavier
  than the estimates (about 190 fF against 50 fF on a summing node) and
  costs about 0.4 deg of hold margin at every corner (62.2 deg at ff_hot,
  extracted banks with the schematic op-amp of the time, ``signoff/kb_banks.toml``).
- A dummy unit whose top plate is not brought down to its bottom-plate tab
  floats. DRC passes, and LVS sees four extra MIMs from VSS to open nets.
  The slip is kept as the planted layout fault ``banks_dummy_top_floating``.

kb_boost
--------

- The first level shifter had no input inverter and pulled its second node
  down through the driving gate's output. At ss_cold that path lost against
  the cross-coupled PMOS, the input stuck at 0.25 V and the fall took 1.5 to
  3 ns. A VDD-side inverter now gates the second pull-down (8 devices a
  channel).
- The pump load was estimated at 30 to 40 uA but is about 80 uA, because dz
  toggles twice a conversion and codes of +-3 switch three DAC units. With a
  2 pF flying capacitor VBST sagged to 1.53 V at tt. It is now 4.5 pF.
- The regulation comparator decided while a delivery was still running, saw
  VBST before the delivery and over-pumped (219 mV of ripple). Its clock is
  now ckp delayed by about 3 ns.
- Comparator kickback on 0.2 pF, 0.4 Mohm divider taps moved the threshold by
  about 30 mV, and a tap left at the wrong level after power-down held back
  start-up. The taps now have 1 pF capacitor pairs in the divider ratio, and
  both dividers are switched at the top.
- Ripple was still over 120 mV, so the tank grew from 51 to 103 pF.
- With a maximum time step above 0.1 ns the stage transient stopped with
  'timestep too small' 3 to 4 ns after a CLK fall (at 279 ns with 1 ns,
  479 ns with 0.3 ns). A record of every node over the last steps showed
  the regulation comparator's clock at its edge: Rck and Cck made a slow
  ramp into an inverter. Seven sg13g2_dlygate4sd3 cells now give the same
  3 ns with clean edges, and the same decks run to their end with a 0.3,
  0.5 and 1 ns maximum step.
- Started with UIC, the booster never reached its target at ss_cold: VBST
  stayed between 1.15 and 1.38 V in the block deck, with the RC clock as
  well as with the delay cells. The flying nodes n1 and n2 swung between
  0.2 and 1.1 V, because a cross-coupled NMOS can only pull its node to its
  gate voltage less a cold threshold. With VBST, n1 and n2 preset to VDD,
  the state after a long power-down, it still stayed between 1.22 and
  1.38 V, while the first cut's deck, started from its operating point,
  reached 1.55 to 1.63 V. The stage bench keeps that preset. Not fixed
  yet, and the cause is not found: start-up devices for n1 and n2 and the
  regulator's rework against a reference come next. At tt and ff_hot the
  same deck settles in 826 and 478 ns.
- VBST dips 51 mV below its target after the hld edge at ss_cold. At the
  ratio of 1.4 times VDD the 0.85 V paths of kb_banks then miss their
  on-resistance budgets (about 44 ohm for the array path and 180 ohm for a
  DAC unit). A ratio of 1.43 would meet them but raises the gate stress of
  the drivers, which already see 1.82 V at ff_hot. Still open.
- The preset of VBST and the flying nodes never took effect. A cap_cmim
  instance has a 55 mohm resistor in series with its capacitor, and with
  uic the node between them starts at 0 V, so at the first step the tank
  and both flying capacitors pulled their nodes to 0 V. The booster then
  started from 0 V in every uic deck, the stage bench included, which is
  the start-up failure above. The decks now also preset the internal node
  of each of these capacitors. From VDD the booster reaches 1.54 V in
  450 ns after RUN at ss_cold (block deck, schematic).
- DR16: VBST is now regulated against VRLP to 1.55 V (a tap at 0.548 of
  VBST against VRLP), not to 1.4 times VDD, which put 1.82 V across the
  drivers' gate oxide at ff_hot, where the kit's model cards rate sg13_lv
  devices for 1.6 V (VGS_MAX, VGD_MAX and VDS_MAX). The DAC units to
  VREFP are PMOS (48 um) and those to VREFN plain NMOS (18 um), both driven
  from VDD-level cells in kb_boost, which took 12 of the 32 boosted drivers
  off the pump. Each switch on the output swing has a 32 um PMOS beside its
  boosted NMOS. At ss_cold with VBST at 1.5 V the CF array path is 27.5 ohm
  at 0.85 V (budget 40), a DAC unit 110 ohm to VREFP and 127 ohm to VREFN
  (budget 150). This also settles the dip below the target noted above.
- With VBST held by a source at 1.58 V at ss_cold, the pump delivered
  103 uA and the drivers drew 51 uA, so the pump has twice the strength the
  load needs once it starts from VDD.
- One comparator decision per period set both deliveries of the next period
  (about 60 mV), and VBST rippled by 100 mV at tt. The comparator now
  decides after each ckp edge (a pulse three delay cells long), and a flop
  for each edge toggles the flying capacitors only while en is set, so
  each decision sets one delivery. In the block deck the ripple is 65 mV at
  ss_cold, 72 mV at tt and 82 mV at ff_hot, between 1.526 and 1.608 V, with
  a peak of 1.632 V at the end of start-up at ff_hot.

- The regulation comparator is now strobed by kb_phases: strobe is the
  exclusive OR of the clock gate output (cg) and the second guard-chain tap
  (cg2), high for two delay cells after each edge of the gated clock. It
  falls 0.96, 0.82 and 0.72 ns before ckp moves at ss_cold, tt and ff_hot
  (kb_phases block deck), so the comparator decides on a VBST that has
  been quiet since the last delivery and the last phase edge, about 20 ns
  earlier, and its decision sets the delivery of the ckp edge that follows.
  The ten delay cells, the pulse XOR and the 3 ns wait after each ckp edge
  are gone. The comparator decides 1.36, 1.26 and 1.18 ns ahead of the ckp
  edge at the worst of 24 strobes (kb_boost block deck, ss_cold, tt,
  ff_hot).
- The first kb_phases run with the strobe failed pd_clocks_stopped at tt:
  strobe pulsed once at 485 ns, after RUN had fallen at 461 ns. The clock
  gate passes the CLK fall that follows the fall of RUN, and strobe follows
  the gate output while ckp, cm1 and cm2 are gated with run again. The AND
  with run ahead of the comparator (xi_clkc) was kept, so the booster never
  evaluates with run low, and the kb_phases deck checks strobe from 490 ns,
  after that last gated edge.
- The XOR's inputs load the guard chain (5.7 and 5.1 fF against 1.5 fF for a
  delay cell), and every phase moved later: clk_to_sample_x went from 2.190
  to 2.278 ns at ss_cold, 1.861 to 1.925 ns at tt and 1.636 to 1.691 ns at
  ff_hot. The tap pairs (cg2, cg), (cg, cg1) and (cg1, cg3) moved it by 63
  to 67 ps at tt as well, so the gate sets the shift and not the choice of
  taps. (cg, cg2) was kept, for the widest strobe and the earliest decision.
  The hold margin of kb_edges grows by the same amount (1.838, 1.599 and
  1.438 ns against 1.760, 1.536 and 1.389 ns), pha_rise_margin stays within
  1 ps, and the edge order is unchanged. The amplify window of the model's
  windows deck shrinks from 21.852 to 21.808 ns at tt and the hold window by
  about 25 ps, so the model parameters want a new make model-params.
- The kb_boost deck now takes ckp and strobe from kb_phases, driven by CLK
  2 ns ahead of the phase sources. The first gated edge then comes one
  period after RUN, as in the stage, so the start-up figures are not
  comparable with the earlier deck, whose ckp source started at RUN. In
  the new deck VBST reaches its target less 10 mV 510 ns after RUN at
  ss_cold (535 ns with the old booster and old kb_phases in the same deck),
  355 ns at tt (380 ns) and 275 ns at ff_hot, inside the 600 ns of the
  12-cycle wake-up count. The first delivery now comes at the first ckp
  edge, one half period earlier than with the delayed strobe.
- In conversion (0.8 to 1.1 us) VBST stays between 1.537 and 1.602 V at
  ss_cold (65 mV), 1.530 and 1.598 V at tt (68 mV) and 1.540 and 1.614 V
  at ff_hot (75 mV). The start-up peak is 1.602, 1.604 and 1.618 V, against
  1.632 V at ff_hot before.
- idd_run_ua fell from 160 to 92 uA at tt, but it does not measure a power
  change. The regulator delivers in bursts of three or four deliveries 200
  to 250 ns apart, so the 300 ns window holds three deliveries with the new
  strobe and six with the old, and VBST ends 48 mV lower and 33 mV higher
  than it started.
  With the tank's charge change taken out (twice Ct times the change, for
  the doubler) the VDD current is about 124 uA against 133 to 137 uA. The
  removed chain alone draws 9 uA at tt (8 at ss_cold, 11 at ff_hot) in a
  deck of its own.
- The stage deck over its first 700 ns at tt, the old and new netlists run
  side by side with four to seven other simulations on the eight cores,
  took 549 s of analysis time and 5807 time points (4426 accepted, 1381
  rejected, 25982 iterations) with the old booster, and 381 s and 4436 time
  points (3554 accepted, 882 rejected, 19093 iterations) with the new one.
  That is 31% less CPU time and 20% fewer accepted time points. In the same
  runs VBST reached its target less 10 mV 388 and 362 ns after RUN, with a
  peak of 1.625 and 1.600 V.
- The kit's model cards rate sg13_lv_nmos and sg13_lv_pmos for 1.6 V
  (VGS_MAX, VGD_MAX and VDS_MAX), and VBST reaches the drivers' gate oxide.
  In the stage run of the sign-off run of 21 December 2026 (schematic) VBST
  exceeds it at every corner: 1.603 V at tt, 1.610 V at ss_cold, 1.607 V at
  ss_hot and 1.628 V at ff_hot. The cause: the rail is regulated to about
  1.55 V and ripples by 65 to 75 mV in conversion (block deck above), so
  its peaks and the start-up overshoot pass 1.6 V. Not fixed; the
  boost_max row keeps its 1.65 V limit. Started from 0 V instead of VDD
  (runs with the booster as its schematic, outside the sign-off run, not
  recorded in ``runs/``), VBST peaked at 1.659 V at ff_hot and 1.644 V at
  ff, -40 C and 1.26 V.

kb_comp
-------

- The first comparator decided on latch mismatch. Its preamp emptied the
  drain nodes in about 100 ps, so the latch outputs rose before the preamp
  had built any difference, and decisions at +-312.5 mV were wrong. A weaker
  preamp tail (0.7 um) and 4 um latch input devices now hold the latch until
  the drains fall to about 0.6 V, for a preamp gain of about 3.
- Offset sigma was 13 to 17 mV with 3 um x 0.3 um inputs. At the outer
  thresholds only one device per side conducts, which doubles the weight of
  its own draw. The inputs grew to 6 um x 0.4 um.

kb_phases
---------

- The banks sampled 66 ps apart, because the sampling edges came from the
  divider's Q and Q_N. The reset edge is now gated directly from CLK, with a
  latch holding the bank state across the edge (7 to 11 ps of skew).
- With rst gated from CLK, amp and rst fell only 18 ps apart. A delay cell in
  the CLK path to the sampling gates gives 54 to 103 ps.
- The tail overlap was 0.36 ns. One more delay cell brings it to about 0.5 ns.
- kb_phases drew 7.65 uA in power-down, because the stage feeds it an
  ungated clock. A stdcell clock gate on RUN inside the cell cut it to
  1.64 uA at ff_hot, still above the 1.5 uA logic budget.
- The block bench found no operating point at ss_cold ('timestep too small'
  with the flip-flops). The bench now ramps VDDD from zero.
- A one-stage delay cell (dlygate4sd1) gave only 0.19 ns between the hcs and
  hld falls at ff_hot. The two-stage cell (dlygate4sd2) gives 0.25 ns.

kb_dacdrv
---------

- In the first mismatch run at tt (seed 1) the residue grew by about 2 mV
  between the end of amplify and the fall of PHA, in the direction of the
  residue, which read as a gain of 4.09 instead of 4. The amplify output had
  settled to within 0.1 mV, but at CLK rise amp fell, and the DAC switches
  opened through the booster as fast as PHA reached the back end, so their
  channel charge kicked the output before the back end sampled it. The DAC
  drives now end on a copy of amp delayed by one delay cell, and PHA rises on
  the delayed copy but falls on amp itself.
- The delayed DAC drives did not remove the error. In the sign-off stage run
  at tt every code is right, but the residue read at the fall of PHA is 2.3%
  larger than four times the input (9.8 mV at a 0.43 V residue). The stage
  record shows the amplify output settled to 0.41968 V for an ideal 0.4200 V
  (-0.3 mV) up to 0.4 ns after CLK rise. From 0.5 ns on the output moves by
  several mV, and PHA crosses half supply at the pin only 0.8 ns after CLK
  rise, so the back end samples the kicked output. The timing matches the
  DAC switches opening through the delayed amp and kb_boost, which would mean
  that one delay cell is too little against the path from CLK through
  kb_phases, kb_dacdrv and the pin buffer to PHA. The switch gates were not
  probed yet. Not fixed yet. The fix is to let PHA fall
  directly on the buffered CLK edge and to end the DAC drives and prc well
  after it (about 1 ns), then check the order at every corner.
- The fix of DR15: kb_phases now runs its own clock through four
  sg13g2_dlygate4sd3 cells behind the clock gate, and PHA falls on the
  buffered CLK through the last NOR of kb_dacdrv. In a tt trace of the
  stage PHA crosses half supply 0.19 ns after CLK, the next stage's switch
  gate 0.33 ns after it, and the first phase of the stage (cm2, then lat
  and amp) 1.88 ns after it. The output first moves by 0.5 mV at 1.95 to
  2.0 ns. The delayed copies of amp in kb_dacdrv were then removed, because
  the DAC drives end on amp itself well after the switch has opened.
- PHA fell 0.34 ns after amp, which left little time before prc fell. PHA
  now comes from a two-stage NOR-NOR gate, and the prc tail was lengthened.

Stage
-----

- The first stage runs converted nothing: BANK, PHA and the code stayed low.
  The internal nets bank, pha and ready had the names of the pins BANK, PHA
  and READY, and SPICE names are not case-sensitive, so every output buffer
  had its input tied to its own output. The internal nets are now bank_core,
  pha_core and ready_core.
- The stage found no operating point at ss_cold in power-down: gmin and
  source stepping both failed, and rshunt of 1e12 ohm did not help. The
  stage bench now starts its transient from a cold supply (uic), which runs
  at ss_cold, and presets the outputs and the CMFB sense node by .ic as
  before.
- The wake-up count went from 12 to 8 cycles, because kb_boost settles in
  430 ns at tt and 526 ns at ss_cold after RUN, and the 12-cycle count made
  every mismatch sample 0.2 us longer. The mismatch bench now reads the last
  four conversions (two levels in each bank) of a 1 us run.
- The count is back at 12 cycles. The stage bench now judges the 32
  conversions that follow READY, and in a tt trace VBST reached its 1.68 V
  target 575 ns after RUN, which 8 cycles did not cover. Since kb_phases
  delays its own clock, READY (launched 0.7 ns after a CLK rise at tt) is
  taken by kb_phases on the same edge, about 1 ns before its delayed clock
  at ff_hot, so the first conversion samples at that edge.
- Two of the first eight mismatch samples stopped with 'time reversal in
  Icarus Shim VPI': ngspice rejected a time step after the co-simulated
  sequencer had already moved on. The run is void and its figures are
  missing.
- In a tt trial of the stage deck the co-simulated sequencer raised RUN one
  cycle after EN and READY eight cycles after RUN, where the RTL counts two
  and twelve. A small deck with the RTL under d_cosim beside the
  synthesized netlist showed the same (READY after six cycles). The input
  bridge had an undefined band between 0.45 and 0.55 VDDD, so every CLK
  edge reached Icarus as 0 to x and x to 1, which Verilog counts as two
  rising edges. Both thresholds are now at half VDDD, and the deck
  (``bench/wakeup.spice``) finds no cycle where the two views differ at any
  corner.
- The time reversal stays a hazard of d_cosim. It appeared in two of about
  ten trial stage decks, at the CLK edge at 150 ns. The stage, mismatch and
  power-down benches therefore run the synthesized netlist at transistor
  level, which also draws the logic's real current, and the wake-up deck
  holds that netlist to the co-simulated RTL at every corner.
- With the back end's switch open before the stage moves (DR15), the
  residue that the next stage held was still 0.4% larger than the output
  at the CLK rise (0.66 mV at 0.165 V, 1.37 mV at 0.335 V, -0.67 mV at
  -0.171 V). The bench's next stage sampled on its top plates through one
  NMOS, whose channel charge depends on the residue. A real next stage
  samples on its bottom plates, so the bench now opens the top plates to
  VCM on PHA and the input switches one delay cell later, and reads the
  residue across the capacitors.
- Judged from READY on, the first conversion was 149 mV off at tt, and
  with READY retimed one more cycle the first two were off by 289 and
  211 mV. READY released the op-amp's park while both banks were still in
  reset, and with no feedback and both input paths off the output common
  mode fell from 0.6 V to 0 V within 20 ns (cmsense at -0.24 V). kb_phases
  now gives the park signal itself and releases it on the edge that starts
  the first hold, one cycle after READY.
- With the park released on the first hold, the first conversion after
  READY was still 263 mV off at tt and 172 mV at ss_hot (the sign-off
  run). The output left the park state at -0.30 V and rose slowly through
  the first hold to 0.62 V, 0.14 V past its target, because the park holds
  the first-stage outputs at VDD and the second stage must slew its Miller
  capacitors out of that state. kb_phases now raises READY itself, from
  a fourth flop one period after the park release, so the hold that starts
  from park belongs to a conversion before READY. In the tt stage deck
  (run alone with tools/runblock.py, schematic) the 32 conversions after
  READY then have no wrong code, 1.24 mV of residue error, a wake-up time
  of 0.79 us, 3.24 mW and a hold margin of 1.75 ns. The run took 2464 s of
  CPU.
- After READY a residue error that alternates with the bank decays over the
  whole run: 0.6 mV at tt, 2.2 mV at ff_hot and 3 to 5 mV at ss_hot at the
  start, down to 0.1 mV at tt after 1.5 us. wake_time is therefore not
  measured. The cause is not found yet. VBST swings by 120 mV or more in
  slow cycles of the regulator, which changes the charge the switches
  inject, and is the first suspect.
- The stage bench's hold margin first counted the kick of the back end's
  own input switch, which opens 0.2 ns after the sampling instant and moves
  the output by up to 1.4 mV at a 0.42 V residue (tt). A move now counts
  from 3 mV, and the margin is 1.75 ns at tt.
- In the first sign-off run with the preset start, mismatch sample 19 found
  no operating point (gmin and source stepping failed with KLU, also with
  more steps allowed), so its figures are void. Not fixed yet.
- The tolerance was checked on one tt stage run at the sign-off settings
  against the same deck at reltol 1e-4 and a 0.1 ns maximum step
  (``runs/tolerance.txt``, 6579 CPU-s for the tighter run), both with the
  default solver and on the design before park moved to kb_phases. From the third
  conversion on the held residues differ by 0.27 mV at most and 0.14 mV
  rms, about 0.06% of the residue as a common gain, so the rows fed by the
  stage bench keep their 1.5 mV and 3.9 mV bars with margin over that
  difference. The first two conversions, which the park fault spoils,
  differ by up to 1 mV.
- The maximum step matters less than the edges: over the first 700 ns of
  the stage deck at tt a 0.3 ns step took 409 s, 0.5 ns 364 s and 1 ns
  335 s of CPU, against about 560 s with 0.1 ns. The benches use 0.5 ns.
  KLU without rshunt ran the stage deck at half the speed of the default
  solver. With rshunt at 1e12 ohm it ran the first 900 ns 10% faster (680
  against 751 s) with the residue within 10 uV, and a mismatch sample 40%
  faster, so every deck uses it.
- A stage transient took about 0.09 s of CPU for each time point, twice what
  the CPU budget assumed. ngspice lowers the truncation tolerance trtol from 7
  to 1 whenever XSPICE devices are present (here the co-simulated sequencer
  and its bridges), which nearly doubled the time points. The benches set
  xtrtol=7, which halved the run time of the first 400 ns.
- A mismatch sample at tt took 428 s of CPU: 50 s for the operating point
  and, in the transient, 91% in device evaluation and 5% in the KLU solve,
  so the solver, the saved vectors and interpolation can move at most
  about 5%. 86% of the 2583 time points fall in the 8 to 9 ns of logic
  edges after each CLK edge (the delay cells of kb_phases and of the
  booster's regulation clock), at 10 to 80 ps steps. A 1 ns TMAX saved 3%.
  trtol 15 cut the points by 31% and the CPU time by 29% with 0.002% of
  figure movement, but three of 30 samples at tt stopped with 'timestep
  too small' at vrefp, and one of them ran to its end at 7, so the benches
  keep 7. On a copy of the stage deck at tt trtol 15 saved 14% and moved
  the residues by 0.29 mV rms, so the stage deck is not changed. The
  power-down deck steps up to 2 ns after EN falls, because only the gate
  at the CLK pin moves then, which took 28% off at ff_hot for a 0.0005 uA
  change in idd_ua. The rest of the cost sits in the stdcell delay chains,
  which is a matter of the design.
- The mismatch bench's low level moved from 345 to 360 mV (DR20). In a
  30-sample tt run with trtol 15 sample 7 gave -0.024% and -1.09 mV, and
  no sample fell in two codes. The preset holds bank X's sample of the
  470 mV level and was kept. Its output value does not match the summing
  nodes, and the output jumps by about 0.3 V at release; only the last
  four conversions are read.
- At trtol 7 with the 360 mV level and the banks' dummy units all 30
  samples ran (``signoff sim``, tt, schematic): gain difference +0.079% and
  -0.070% and offset difference +2.05 and -1.74 mV (mean and 3 sigma), so
  gain_match and offset_match are met; the model gives 60.5 dB of SNDR and
  70.8 dBc of SFDR at the worst sample.
- With reltol at 1e-4 the stage bench needed about 110 CPU-minutes at tt
  and a mismatch sample about 20, which put the whole sign-off run near two
  hours on eight cores. The benches run at ngspice's default reltol of 1e-3.
  On the first mismatch sample (seed 1, tt) the bank figures at 1e-3 were
  0.021% and 0.022 mV. The same deck at 1e-4 was stopped before it
  finished, so the effect of the tolerance on these figures is not measured
  yet.
- With the booster reworked (DR16) the stage decks of the schematic, run
  alone, gave at tt no wrong level, 1.28 mV of residue error and a wake-up
  time of 0.79 us; at ff_hot no wrong level and 1.91 mV; at ss_cold one
  wrong level and 4.76 mV, where the second and third conversions after
  READY are 4.8 and 3.1 mV off and the rest stay within 1.35 mV; at ss_hot
  five wrong levels and 6.48 mV. At ss_hot the residue error alternates
  with the bank, starting near +-4 mV after READY and decaying to about
  +-0.5 mV over 1.5 us; at ff_hot it starts at +-1.9 mV. The booster's
  ripple is therefore not its cause. Not fixed yet. A trace of the bias and
  CMFB nodes, the tank and the idle pair's nodes at ss_hot is the next step
  (a first attempt lost its record, because the deck wrote the extra
  vectors after ``linearize`` had dropped them).
- The trace of the first stage at ss_hot was misread: the bank-alternating
  error is not a state of the idle path but unfinished amplify settling. Its
  sign follows the residue, which the test line alternates with the bank,
  and the output still moves by up to 2 mV/ns at the end of amplify. Fitted
  over the last 10 ns of each amplify in the sign-off records, the settling
  time constant was 2.7 ns at tt, 3.3 at ss_cold, 4.15 at ss_hot and
  2.3 at ff_hot, against about 2.7 ns that the loop bench's ss_hot crossover
  (58.7 MHz) promises. The kb_opamp notes give the cause and the first
  attempt at a fix.
- The mismatch bench now takes its two levels per bank inside code +3 (345
  and 470 mV) instead of code 0 (DR20), so a 0.1% gain difference moves the
  residue by 0.5 mV instead of 0.24 mV. In the sign-off run sample 7 decided
  the 345 mV level of one bank as code +2: comparator 6 was more than
  32.5 mV off its tap, and its levels fell in two codes, so the sample has
  no figure. The block deck of the comparator gives an offset sigma of
  8 mV with a worst of 27 mV over 20 seeds, so 32 mV is too little margin
  for 60 draws. The lower level should move to about 360 mV (5.8 sigma).
  Not rerun yet.
- The CLK input buffer and the synchronizer toggled in power-down, which
  drew 3.43 uA from VDDD at ff_hot (DR19). CLK is now gated with EN at the
  pin (an and2 cell ahead of the clock buffer), so only that gate's input
  sees the clock. A clock pulse cut short by EN rising reaches only the EN
  synchronizer. The power-down deck at ff_hot (run alone) then gives
  3.81 uA: VDD 1.64, VDDD 1.10, VCMI 1.04 and VCM 0.02 uA.
- With the booster strobed from kb_phases and the new op-amp, the stage deck
  at ss_cold stopped at 329 ns with 'timestep too small' at vrefp, 4 ns
  after a CLK fall in the wake-up. The same deck ran on at reltol 5e-4, and
  with the booster of the previous landing. vrefp sat behind the bench's
  10 ohm with only the DAC switches' junctions on it, a node time constant
  of about 10 ps that every DAC edge hit. The macro now decouples VREFP and
  VREFN with 10 pF of cap_cmim each to VSS, which also carries the DAC
  units' charge at each amplify start. The same deck then ran through.
- The mismatch bench on the final netlists of 21 December 2026 (``signoff
  sim signoff/kombank.toml mismatch``) gave +0.86% and -0.56% of bank gain
  difference and +2.98 and -4.80 mV of offset difference (mean and 3 sigma,
  29 samples), against +0.079% and -0.070% in the previous landing. Bank Y's
  gain stays within 0.03% over the samples, and in 19 samples both banks'
  error lines have the same slope. In the other ten, bank X's conversion
  that it samples at the fourth CLK rise of the six-period run (ending at
  200 ns) carries 0.5 to 3.1 mV more residue than its first one, which
  reads as a gain error of bank X. The run starts from a preset taken on
  the op-amp of the previous landing with VCMI at 0.6 V (only the summing
  nodes were moved by the 0.1 V), so the op-amp, the CMFB and the regulator
  start far from their switched operating point; a fresh preset from a
  wake-up of this design is the next step, and the cause is not confirmed.
  The same run on the booster of the previous landing, without the
  reference decoupling, showed the same pattern (+0.54% and -0.36%).
  Sample 11 found no operating point once the reference decoupling was in
  (timestep too small at vrefp in the transient operating point), so 29 of
  30 samples have figures.
- With kb_opamp and kb_banks extracted and every other block as its
  schematic (stage runs at the stage bench's conditions outside the sign-off
  run, not recorded in ``runs/``), the stage fails residue_error: 5.83 mV at
  tt, 7.63 mV at ff_hot and 5.70 mV at ss_hot after one common offset,
  against 0.37 mV at tt with the schematic core. The two banks' residues
  carry different offsets (mean errors -2.1 and +3.9 mV at tt), and beyond
  that the residue of one level varies from one conversion to the next, so
  the row fails also when a separate offset is removed for each bank. No
  residue settles within 1.5 mV, so wake_time fails too. No cause has been
  isolated: the offset split is there with only the op-amp extracted (about
  2.4 mV at tt) and not with the extracted banks around an ideal amplifier
  (within 0.2 mV). Not fixed.
- At ss_cold and ss_hot the same runs also fail function. The output common
  mode at the comparators' decision is 0.627 and 0.64 V, against 0.607 and
  0.610 V with the schematic core, and the comparators' thresholds fall as
  it rises (comparator 6 at ss_cold trips at 0.299 V at 0.600 V of common
  mode and at 0.245 V at 0.627 V). Inputs of +0.2395 and -0.2395 V are
  coded +3 and -3, past the 62.5 mV redundancy, and their residues reach
  -0.537 and +0.537 V, outside the back end's 0.5 V. Not fixed.
- The wake-up count assumes that VBST starts at VDD, as the park device
  leaves it after a power-down, and the stage bench presets it there. From
  a supply ramp with EN raised 130 ns after it (ss_cold) or tied high
  through it (tt), VBST is far below its level when READY rises (1.13 V at
  ss_cold), and conversions after READY are wrong, by up to 0.3 V and 2 V;
  with EN as its only reset the sequencer can also start with READY set.
  With EN raised 0.7 us after the supplies and the schematic core, every
  conversion after READY is right at ss_cold. These stage runs ran outside
  the sign-off run and are not recorded in ``runs/``; the booster in them
  is its schematic, and whether the op-amp and banks were schematic or
  extracted is known only for the last. The circuit is unchanged: the
  datasheet's Power-down and wake-up section states when EN may rise and
  that READY can rise before the residue is valid otherwise.
- The extra residue of bank X in the mismatch bench came from the bench's
  hand-typed settled-state preset, not from the circuit. Sample 5 (the
  worst, +0.81%) was run for ten periods with the line pattern repeated, so
  each of the four used conversions has a twin 200 ns later. Bank X's first
  conversion (sampled at the second CLK rise, 50 ns, at 360 mV) was 3.54 mV
  below its twin, while the conversion it samples at the fourth rise matched
  its twin within 0.01 mV; the first one tilts bank X's two-point line,
  which read as a gain error (the earlier note named the wrong conversion of
  the two). The 3.54 mV is four times a hold error: at the end of that hold
  the output was 0.88 mV off while the summing nodes and CS plates of bank X
  matched the twin, and amplify multiplies a hold error by four. The charge
  came from the op-amp's X path, whose pair source (srcx) and drains (dxp,
  dxn) float while bank X samples. In the settled run all three meet at
  0.376 V. At the old preset's release the output jumped by 0.74 V
  differential and bank X's summing nodes swung to 0.72 and 0.41 V in the
  2 ns before the path went idle, and at the end of sampling the three sat
  at 0.434, 0.425 and 0.488 V: the drains 63 mV apart, and still moving.
  When the path switches on at hold start, that charge enters the summing
  nodes through the pair. Its side-to-side part depends on how far apart
  the drains were left and on the sample's pair mismatch: in sample 1 the
  drains were 2.6 mV apart and the first conversion was 0.14 mV off its
  twin. Holding srcx at its settled value for the 11 ns before that hold
  took 2.1 mV of the 3.54 mV away; holding it at the spoiled value before a
  later hold, with the drains settled, moved nothing, so the drains carry
  the error. The old preset came from the op-amp before that of
  21 December 2026 with VCMI at 0.6 V and held only 53 nodes, so the op-amp,
  the CMFB and the regulator started far from their switched operating
  point.
- The preset is now generated: ``tools/settled_state.py`` (``make
  settled-state``) runs a tt wake-up of the netlists that the sign-off
  configuration names, from the operating point with EN low (no hand-typed
  start), with the line at the mismatch bench's first level, and writes
  ``bench/settled_state.spice`` with an .ic for each of the 1128 nodes that
  ngspice builds from them (all but ground and the nodes a source holds),
  read at the last CLK rise of a 1.5 us run where bank X ends its amplify
  with READY high (1450 ns). Against the same phase two periods earlier the
  op-amp's nodes repeat within 1.6 mV (the idle pair's drains) and the
  banks' within 0.25 mV; the booster's regulation decides cycle by cycle,
  so its latches and VBST (12 mV) do not repeat. The file records the
  netlists' hashes, and a test fails once they change. The run takes about
  10 CPU-minutes. The mismatch bench and ``bench/model_sweep.spice`` include
  it. With it, sample 5's first conversion of bank X matches its twin
  within 1 uV, and its gain difference is +0.011% over the used
  conversions and over their twins (+0.81% before); sample 2 went from
  +0.647% to +0.002%. The ten-period run of sample 5 took 242 s of CPU
  against 362 s from the old preset (both with KLU), since the operating
  point with every node held is found at once and the run no longer starts
  with a jump.
- Sample 11, which found no operating point from the old preset, runs from
  the generated one with no option changed (gain difference -0.002%). With
  KLU (``make mismatch``, kept as ``runs/mismatch_tt_klu.txt``), 29 samples
  ran and sample 20 stopped with 'timestep too small' at vrefp at
  175.8 ns: 0.8 ns after a CLK fall the booster's regulation comparator
  resolved from nearly balanced inputs (its outputs within 10 mV of each
  other 0.4 ns after the strobe), the step fell from 30 ps to 6e-22 s, and
  Newton failed at vrefp, which sits behind the 55 mOhm of its 10 pF
  cap_cmim (about 0.55 ps). The same sample runs through with TMAX at 0.4 ns
  instead of 0.5 ns, which only moves the time points, and with the default
  sparse solver, which the mismatch bench now uses; no tolerance changed.
  Over the 29 samples that both ran, the two solvers' figures agree within
  0.0003% of gain difference and 0.0011 mV of offset difference, and
  the sparse solver takes 187 s of CPU per sample against
  147 s with KLU (each with its post and model run, three samples at a
  time on a busy machine). The model sweep keeps KLU.
- With the generated preset and the sparse solver all 30 samples of the
  locked draw ran (``make mismatch``, ``runs/mismatch_tt.txt``, tt,
  schematic): the bank gain difference is +0.0031% on average with a sigma
  of 0.0221%, +0.069% and -0.063% at mean and three sigma, and the offset
  difference -0.20 mV with a sigma of 0.95 mV, +2.65 and -3.04 mV; both
  rows are met, gain_match within DR35's 0.07% and offset_match within the
  plan's 3 mV of three sigma. The worst samples are 30 (+0.043%) and 17
  (-2.83 mV). Each bank's gain spreads by 0.014% sigma, and the two banks'
  gains are uncorrelated (-0.19). An operating-point copy of each sample's
  deck that prints the 20 bank capacitances (run outside ``make mismatch``,
  not recorded in ``runs/``) gives the gain difference of the capacitor
  ratios alone (CS over CF1 a side): +0.066% and -0.063% at mean and three
  sigma, correlated 0.985 with the measured one. What the circuit adds
  (settling, finite gain, injection) is +0.0014% on average with a sigma of
  0.0039%, and 0.005% and 0.003% sigma on each bank's own gain, so the
  unfinished settling that DR35 saw no longer spreads the bank gains. The
  worst sample, 30, owes +0.040% of its +0.043% to its capacitors: in
  bank Y the feedback unit CF1 lies 0.034% (positive side) and 0.022%
  (negative side) above the mean of its four sampling units, which puts
  bank Y's ratio 0.030% below the draw's average bank (0.033% in the
  measured gain) and bank X's 0.008% above it. The
  output's movement over the last 5 ns of amplify, now printed for each
  bank, is 0.42 to 0.56 mV for bank X and 0.45 to 0.59 mV for bank Y.
  The model gives 60.6 dB of SNDR and 72.6 dBc of SFDR at the worst sample.
- ``bench/model_sweep.spice`` includes the same preset. Its line started at
  +30 mV, which bank Y samples at the first rise; from the generated
  preset, where bank Y tracks 470 mV, that sample did not settle and its
  residue left the range (+0.536 V). The sweep now starts at 470 mV, the
  preset's line; the model bench leaves that conversion out as before, and
  the other code-0 level stays. In the tt sweep (schematic, nominal models,
  run alone with ``tools/runblock.py``, not recorded in ``runs/``) the
  seven compared residues' errors moved by at most 0.02 mV against the old
  preset, except bank X's first conversion (-470 mV), whose error went
  from +0.13 to +0.44 mV: the old preset's spoiled first conversion of
  bank X, as in the mismatch bench. The model bench was not run.
- At ff_hot on the drawn core the first residue that the back end took with
  READY high could be wrong. ``bench/stage_ready.spice`` (row
  function_ready, ff_hot) starts with the supplies up and every node at
  0 V, raises EN 700 ns later and, from the conversion sampled at READY's
  own CLK edge on, feeds levels 59.5 to 83.5 mV outside the outer
  thresholds of both signs. With READY one period after the park release
  it coded +0.396 V as +2 in that first conversion (residue +0.584 V, out
  of the back end's range; ``signoff sim`` at ff_hot in a clone of commit
  6393d51 with this deck and its post, not recorded in ``runs/``). The
  output common mode at the comparators' decision lay 150 mV below VCM in
  the first hold after the park release, 46 mV in the second, which was
  that conversion's, then 36, 33 and 31 mV, about 30 mV in steady state.
  The outer thresholds move out by about 2 mV for each mV of it, since the
  comparator's signal and tap pairs then run at different overdrives.
  kb_phases now raises READY four periods after the park release, from
  three more flip-flops on its clock, so the first residue taken with
  READY high is that of the fifth hold from park. The deck then converts
  all 18 levels right, with the common mode 30.0 mV below VCM at the first
  decision and 30.8 mV at the lowest (``signoff sim`` at ff_hot). READY
  rises 0.89 us after EN instead of 0.74 us, and the deck takes about
  18 CPU-minutes.
- The stage bench judged its 32 levels from the conversion sampled one
  CLK rise after READY's, so the first residue taken with READY high was
  never judged, and that conversion carried the line's first level a
  second time. Its levels now start at READY's own edge, as in the deck
  above.
- With READY later the stage bench's 32 levels fall 100 ns later, and in
  the clean-clone sign-off run of this change the residue error moved from
  3.04, 2.39, 2.08 and 4.00 mV to 3.19, 2.64, 2.00 and 4.19 mV (tt,
  ss_cold, ss_hot, ff_hot), and model_agreement from 1.49, 1.07 and
  1.04 mV to 1.54, 1.14 and 1.06 mV (318 mV at ff_hot both times), so
  both rows are larger than before at three corners. The previous design with its levels
  moved by the same 100 ns gave 4.16 mV at ff_hot (a clone of commit
  6393d51, not recorded in ``runs/``), so the change comes from where the
  levels fall in the booster's regulation cycle, not from READY's timing:
  VBST steps between about 1.55 and 1.61 V from period to period, and the
  worst level, +0.458 V in bank X, met 1.608 V at its sampling edge before
  and 1.563 V now. The same control was not run at the other corners or
  for the model sweep, whose preset was regenerated. Both rows were already
  unmet, and the increase is not repaired.
- The regenerated settled-state preset (the new flip-flops add 57 nodes)
  moved mismatch sample 22 onto the booster comparator's near-balanced
  decision, and it stopped with 'timestep too small' at vrefp at 275.8 ns
  with a 0.5 ns TMAX. At 0.4 ns it ran through (+0.019%, -0.59 mV). The
  mismatch bench now takes 0.4 ns, as the stage bench does. Sample 21, which
  gave no value before, now codes both of its 360 mV conversions alike.
- The common mode at the decision in steady state is set by the CMFB's
  reference, and READY's timing leaves it as it was. In copies of the
  switched op-amp deck with the extracted op-amp and banks (run outside
  the sign-off run, not recorded in ``runs/``) it was 7.4 mV below VCM at
  the end of hold at tt, 32.9 mV below at ff_hot, and 16.8 and 22.8 mV
  above at ss_cold and ss_hot. It follows (1 + Cp/CF) times the
  difference between the control voltage that balances the op-amp and
  vnom, the diode-connected replica that resets the flying capacitors,
  plus 3 to 7 mV of switch charge. Cp, the shield capacitance of the
  flying capacitors' sense-side plates, is about 145 fF against 150 fF of
  CF, and the control voltage lies 17 mV below vnom at ff_hot (MCM at
  0.68 V of Vds against 0.27 V on MNM) and 9 mV above it at ss_hot. A PMOS
  diode under vnom's mirror, or 1 um channels on MCM and MNM, moved every
  corner together and kept a spread of 37 to 64 mV. A reference that
  follows the control node through a unity-gain buffer, sampled at the end
  of hold, brought the steady state to +4 to +16 mV, but took the transient
  after the park release into the flying capacitors: at ss_cold the common
  mode overshot to 172 mV above VCM and was still 57 mV above after four
  periods. Neither was kept. At ff_hot the steady-state common mode leaves
  the outer thresholds between 49.5 and 59.5 mV out (the stage bench codes
  +-0.362 V as +-2, the deck above +-0.372 V as +-3), against 62.5 mV of
  redundancy, so a comparator offset of a few mV can still cost a level
  there. Not fixed.

Noise
-----

- Read at the op-amp pins, the output noise of ``.noise`` did not converge:
  the thermal noise of the feedback switches and of the next stage's
  capacitor resistor sits on the output up to tens of GHz, and 14% of the
  hold noise lay above 10 GHz. The deck (``bench/blocks/kb_stage_noise.spice``)
  reads the output at the next stage's capacitor and subtracts that stage's
  own switch and resistor, which are its own kT/C; the last decade then holds
  under 0.1%.
- In ngspice the per-device totals of OSDI devices in the noise summary are
  wrong (one noise mechanism times 1e10), so only the per-mechanism vectors
  are used. A noise analysis whose input source had no AC value stopped with
  'Too many iterations without convergence'; with an AC-driven input it ran,
  but the cause was not isolated.
- The hold phase reaches the residue through the voltage that CS keeps when
  it floats at the end of hold, not through the hold output, so the deck
  measures the noise across CS (64 uV at tt, about half of the hold output
  noise). The sampled charge is read from the current in the VCMI pin of
  kb_banks, which carries both sides; a netlist copy with that pin split per
  side agreed within 2% rms.
- rppd and rhigh resistors are noisy in ngspice with this kit (1.000 times
  4kTR in the deck). The estimate is 86.8 uV rms input-referred at tt and
  92.2 uV at ss_hot (schematic, ``runs/blocks.txt``), over the plan's
  80 uV, which costs about 0.5 dB of SNR against 10-bit quantization. The
  PMOS loads give about 40% of it, the input pairs 18% and kT/C 16%. With
  the op-amp of attempt 1 (kb_opamp notes) it rose to 92.7 and 98.6 uV.

Sequencer
---------

- The sequencer goes through the stock ORFS flow for ihp-sg13g2 by
  ``make flow`` (``flow/run.py``), on a 100 um die whose 65 um core is set
  by the TopMetal2 straps (a core of 53 um from CORE_UTILIZATION = 20 failed
  with PDN-0185). The routed design is timed with its extracted parasitics,
  one corner per session, with a 5% early and late derate.
- The clock gate is a latch and an AND cell, because the kit's clock-gate
  cell is on the platform's don't-use list. OpenSTA checks the AND as a
  clock gate with a 0.1 ns setup and hold margin. The flow passes its SDC
  between stages through write_sdc, which drops set_clock_gating_check, so
  a hook restores the line before every stage that repairs timing. The
  gating hold and the synchronizer's hold (0.13 and 0.12 ns at the fast
  corner) are the closest margins.
- A false path alone left EN without an input delay in check_setup. EN now
  also has a zero input delay, and the script fails on any check_setup
  warning.
- The testbench's reset test sampled RUN and READY only at CLK rises, so an
  unknown that came and went between two edges passed (found by running the
  bench on altered copies of the RTL). It now also fails on every change of
  an output to X or Z, and on an unknown output 1 ns after EN falls at time
  zero.
- The planted logic fault opens the clock gate's latch in the wrong phase
  of CLK, so READY comes one cycle early. The testbench counts 3 failures.

Layout
------

- kb_opamp is drawn by a generator (``layout/kb_opamp_layout.py``) that
  places the kit's Magic device generators in five rows with a routing
  channel above each: bias and tail (with the park and power-down devices at
  the end), the input pairs (32 units of 4 x 11 um in a common-centroid
  order, XP XN YP YN YN YP XN XP four times, with two dummies at each end
  and a tap ring), the cascodes and second-stage sinks mirrored about the
  middle, the PMOS row, the regulator's two NMOS rows, and two rows of
  capacitors and resistors. The cell is 359 x 389 um (139,700 um2 in
  ``signoff run signoff/kb_opamp.toml`` of the clean-clone run of commit
  6f65d96).
- Magic's ``load`` reopened the previous .mag, so each run painted over the
  last one. The generator deletes its old output first.
- The kit's generators draw at the origin, and the capacitor generator
  leaves layers locked, which made ``select area`` fail. Each device is drawn,
  the technology is reverted, and the device is moved. The capacitor
  generator's FIXED_BBOX is cleared.
- TopMetal1 wider than 30 um breaks the slot rule (Slt.c), so the Miller
  capacitors and the vbc decoupling capacitor are four parallel units each
  (1.2% more Miller capacitance from the perimeter). TopMetal1 may not cross
  a MIM edge (MIM.e), so the top plate leaves on TopMetal2.
- Magic writes rppd without its EXTBlock layer, and LVS lost all six
  resistors. The generator writes the mask hint into the .mag itself,
  because Magic's ``property`` command scales it wrongly.
- Splitting 5 um mirror fingers into 10 um fingers moved the output common
  mode by 21 mV, and 20 um fingers changed the mirror ratios (+21% supply
  current, -5 dB of gain). The generator keeps the schematic's fingers
  wherever they are 12 um or narrower.
- The loop bench found the extracted op-amp's operating point only through
  gmin stepping, which failed for some orderings of the netlist. The
  configuration of the drawn op-amp (``signoff/kb_opamp.toml``) includes
  nodesets from the schematic's operating point (``make layout``).
- In ``signoff run signoff/kb_opamp.toml`` (run alone, extracted
  capacitance, loop bench still on the network of the first cut) DRC was
  clean, LVS matched 160 devices and 18 ports, and pm_hold was 66.9 degrees
  at tt and 63.9 at ff_hot against 68.3 and 64.4 on the schematic. The hold
  crossover fell from 89.1 to 80.7 MHz at tt, mostly from coupling between
  signal nets.


- The generator opens child cells of the schematic in place, as it did for
  the standard cells: XREG becomes XREG_XMT, XREG_XMDC and so on, with its
  inner nets named xreg_pg, xreg_ps and xreg_tail, as in the flat extracted
  netlist. Netgen flattens the unmatched subcell kb_vbcreg by itself, so
  LVS needed no change in layout/check.sh or signoff/kb_opamp.toml.
- The regulator's PMOS (MP and MX) sits beside the cascode-gate switches
  MGX2, MGY2 and MGE2 in the PMOS row. Two NMOS rows are placed directly
  above it: the error amplifier, its tail and the bleed (MA, MB, MT, MBL)
  with one half of MDC, then the other half. vbc runs on 2 um tracks, and
  the gate bar of each MDC half is tapped every 20 um (14 drops a half).
- The two regulator rows have 20 um fingers, whose upper ends lie up to
  22 um from the tap of the rail below. The kit allows 20 um from any part
  of an n+ diffusion to a substrate tie (LU.b), so each of these rows
  carries a tap ring as the input pairs and the PMOS row do. The kit's
  KLayout deck flags only an n+ diffusion that no tie reaches at all, so
  neither layout/check.sh nor the sign-off's DRC tests the distance of
  each part. That was measured once on the GDS with a KLayout region script
  (each n+ diffusion outside NWell less the substrate ties grown by 20 um),
  run here and not kept in the project: no part of kb_opamp or kb_banks is
  out of reach.
- MDC (2500 x 4 um, 125 fingers) would be 548 um long in one piece. It is
  drawn as two parallel halves of 63 and 62 fingers with the schematic's
  20 um finger width.
- RL (0.5 x 91 um) is turned to lie along the top passive row, so that row
  stays as low as its capacitors. It is one device with the schematic's
  length (90.99999 um extracted).
- LVS matches 137 devices and 81 nets after parallel merging. The KLayout
  decks report no errors.
- Magic crashed in extraction (extOutputDevices, substrate node "error").
  Each device was moved with a selection box of +-40 um around the origin,
  so the outer fingers of the 277 um wide MDC halves stayed behind at the
  origin. The box now reaches half the device's span plus 5 um, and the
  generator stops if any paint is left near the origin.
- layout/loop_nodeset.py took the nets of the last .subckt in the netlist,
  which is now kb_vbcreg. It reads kb_opamp alone and adds the regulator's
  inner nets under their extracted names.
- The schematic's operating point in the loop bench failed at tt (gmin
  stepping, source stepping and transient op). With .option rshunt=1e12,
  as in bench/opamp_dc.spice, it converges in 6 s, so loop_nodeset.py adds
  that option to its own operating-point deck.
- The schematic changed while the layout was being drawn (RZP and RZN
  3.6 to 2.863 um, CCP and CCN 42.43 to 40.25 um square). The layout was
  regenerated from the netlist with these values.
- In the first sign-off run of the redrawn op-amp (``signoff run -j 2
  signoff/kb_opamp.toml``) DRC, LVS and extraction passed and
  opamp_pm_hold was 68.9 deg at tt, 72.3 at ss_hot and 65.7 at ff_hot,
  but ss_cold gave no value: gmin and source stepping failed and the
  transient operating point did not end within 30 minutes. The schematic
  failed in the same way there. Comparing solutions with rshunt at 1e12
  and 1e9 ohm showed the nodes without a real DC path: the extra pair's
  source and drains in the amplify instance, the Y pair in both instances,
  the Y bank plates and the Y bootstrap switches' inner nodes, whose
  off devices leak too little at -40 C to set them. ``bench/loop.spice``
  now has ``.option rshunt=1e12`` as the op-amp's DC and regulator benches
  do; with it a copy of the signoff deck converged at ss_cold and gave
  78.4 deg.
- In the extracted netlist vbr is 18 mV above the schematic's at ss_cold
  (0.894 against 0.876 V). MR3 (23.2 um, one finger) is drawn as two
  11.6 um fingers under the 12 um finger rule, which is the likely cause;
  it was not checked.
- The bank offset split of the drawn core came from its wiring. A block
  deck of the op-amp switched as in the stage with both banks converting
  -0.33 V with the same code (now ``bench/blocks/kb_core_split.spice``)
  gave a split of 3.0 mV with only the banks extracted and 1.2 mV with only
  the op-amp extracted, and 0.08 and 0.09 mV once every extracted
  capacitance between a summing node and another net was moved to ground
  (tt, copies of the netlists, not recorded).
- In kb_banks the reset switch met its unit's top plate through a Metal2
  track in the channel. The track of bank Y lay beside a DAC gate line of
  bank X (4.8 fF from syp to dnx2_v, and the same from syn to the
  complementary dnx2_n), and bank X's beside bank Y's DAC line and the
  output (3.3 fF from sxp to voutp). The amplifying bank's DAC drives end
  about 60 ps after the other bank's sampling instant, so the two
  complementary lines left a differential charge on the floating summing
  node that depended on the other bank's code, which is the conversion to
  conversion variation. The track beside the output added to CF1 of bank X
  alone, about 0.09% of gain. The reset switch now reaches the top plate on
  Metal4 in the gap between the switch row and the channel. The largest
  coupling of a summing node to a switched line is now 0.09 fF, and the
  split with the extracted banks 0.14 mV.
- In kb_opamp the summing-node tracks over the input pairs had different
  neighbours on the two sides (sxp beside srcx and dxn, sxn beside dxn and
  dyp, 22 fF of difference to srcx), the drain tracks lay beside the other
  path's drains (23 fF from dxn to dyp) and the cascode gates (9.5 fF from
  cgx to dxp, 5.3 fF to dxn), and voutn ran beside dxn. The pair and
  cascode channels now take a mirrored track order with vss shield tracks,
  the summing nodes lie on top of the pair channel between shields, and
  each pair device's gate drop lies between its own drain and source drops.
  The split with the extracted op-amp fell from 1.2 to 0.08 mV.
- The common-mode sense node's spine ran beside ext (38.8 fF) and its
  track beside cm2_b (32 fF), with 26.8 fF to voutn against 3.0 fF to
  voutp, and the first-stage outputs had 18.5 fF and 6.6 fF to the opposite
  outputs. These nets now run between vss shield tracks in every channel
  and between shield spines tied to every vss rail they cross: cmsense
  keeps 7 fF to each CMFB clock (the switches' own) and 2.1 and 2.4 fF to
  the outputs.
- The stage benches simulate the drawn blocks from Magic's extraction with
  the fingers of each drawn transistor merged into one instance for each
  schematic instance (``layout/merge_fingers.py``, ``make build``): 976
  extracted transistors of the op-amp become 174 instances, and every MIM
  unit and input device keeps its own instance and mismatch draw. Inner nets
  are labelled in the layouts, so the extracted netlists carry the
  schematic's names. The merged and unmerged op-amp gave residues within
  0.15 mV of each other in the split deck.
- Magic writes the capacitances of one layout in a different order from
  run to run, so the settled-state preset's hash of the netlist changed
  with every extraction. The merged netlist now sorts and renumbers its
  passives and capacitances.
- With the core drawn, the output common mode at the comparators'
  decision rose with the differential output: at tt 15 mV plus 29 mV per
  volt of held value, and at ss_cold up to 60 mV, where the outer
  comparators then tripped up to 77 mV early and one conversion went out of
  range (stage deck with the op-amp extracted, the new figure
  ``cm_decision_mv``). The flying capacitors of the switched-capacitor
  common-mode loop had plate couplings as large as themselves to unrelated
  nets (25 fF from gbp to voutn, 27 fF from gap to vcm, 24 fF from gap to
  pd, against 150 fF units), and voutp had 30 fF to cm2_b against 4 fF on
  voutn. The outputs, the flying-capacitor nets and vnom now run between
  vss shields like cmsense. The common mode at the decision is then within
  10 mV at tt and 19 mV at ss_cold, and function passed at ss_cold.
- The residue error with the drawn op-amp stays at about 3 mV at tt and
  2.4 mV at ss_cold (stage deck), with an error of about -4.9 mV per volt
  of input and a sign term, half of it from the hold (-1.26 mV per volt at
  the CLK fall). The switched op-amp deck reproduces it (hold error
  0.58 mV against 0.03 mV, residue error 1.75 against 0.49 mV at tt).
  Moving every extracted coupling to ground leaves it, removing all
  extracted capacitance removes it, and of the nets tried alone only the
  capacitance on the tail-steering and cascode-gate control lines (tx, ty,
  ext and their inverted copies txb, tyb, extb, about 0.15 pF each) brings
  it back (hold error 0.37 mV). Driving txb, tyb and extb from inv_4
  instead of inv_1 made it worse (0.78 mV), so the edge rate alone is not
  the cause, and that change was not kept. The timing of these lines
  against each other in the drawn op-amp is the next thing to look at.
  These runs were made outside the sign-off run on copies of the netlists
  and are not recorded in ``runs/``.
- In the clean-clone sign-off run of the drawn core (22 December 2026)
  the mismatch bench gave +0.103% and -0.106% of bank gain difference and
  +3.40 and -3.06 mV of offset difference over 29 samples, against +0.069%
  and -0.063% on the schematic core. Sample 21 gave no value: its
  comparators coded one of a bank's two 360 mV conversions +2 and the other
  +3, although the level sits 47.5 mV above the threshold, which is the
  common-mode shift at the decision on top of that sample's comparator
  offset. The model bench on the same netlists could not catch its planted
  fault, since its row already fails. Not fixed.

Crossed corners
---------------

- Each block's shortest deck ran once at three crossings that the
  specification's ranges allow (``make crossed``, ``runs/crossed.txt``,
  schematic): ss at -40 C and 1.14 V with bcs passives, ff at 85 C and
  1.14 V with bcs passives, and ff at 85 C and 1.26 V with wcs passives.
  None of the 36 runs failed or missed its budget. The closest figures:
  the reset switch at 92.3 ohm at ss with bcs passives (budget 100), the
  comparator's decision at 0.71 ns (budget 1 ns), the booster's VBST peak
  at 1.622 V at ff and 1.14 V (under boost_max's 1.65 V, above the kit's
  1.6 V rating) and its settling 506 ns after RUN at ss with bcs passives
  (600 ns of wake-up count), the non-overlap gap at 0.51 ns at ff with wcs
  passives, and the switched op-amp's residue error at 0.91 mV at ff and
  1.14 V. The vbc regulator's offset against vbr reaches -57 mV at ss with
  bcs passives and +43 mV at ff with wcs passives, and the pair still keeps
  241 mV of Vds. No case became a row of its own.
- The runner first dropped every figure printed with a capital E (such as
  6.18E-10), so kb_comp's decision times were missing from
  ``runs/blocks.txt`` at every corner. The pattern now takes both cases.

Sign-off run time
-----------------

- The stage deck at ss_hot with a 0.5 ns TMAX stopped with 'timestep too
  small' at vrefp, at 2330.6 ns with KLU (clean-clone CI run of commit
  b3a7509, 24 December 2026) and at 1226.1 ns with the default solver
  (``signoff sim`` at ss_hot). A copy of the second deck that saved every
  node from 1218 ns shows the booster's regulation comparator, strobed
  0.65 ns after the CLK fall, with its outputs still 35 mV apart at 0.55
  and 0.58 V half a nanosecond later: it resolved from nearly balanced
  inputs, as in mismatch sample 20 under KLU. With the transient iteration
  limit at 50 (itl4) the default solver stopped at the same time, and with
  a 0.4 ns TMAX the deck ran to its end with KLU (residue_error 2.078 mV,
  26 CPU-minutes with four other runs beside it) and with the default
  solver (2.104 mV, 30 minutes), copies of the signoff deck run outside
  the project and not recorded in ``runs/``. The stage deck now takes
  0.4 ns with KLU. Why Newton fails at that decision was not found, so a
  shift of the time points can meet it again at another corner or netlist.
- The stage deck takes about 50 CPU-minutes at a corner (3040 s at tt and
  ff_hot, 2975 s at ss_hot and 3262 s at ss_cold, with other runs beside
  it). The trapezoidal method stopped a mismatch sample at its first busy
  edges ('timestep too small'), and abstol 1e-11 with vntol 1e-5 took 413 s
  of CPU against 380 s for the same sample (seed 1, tt), so neither shortens
  the runs. About two thirds of the stage's 2000 transistors are logic.
- The clean-clone CI run of 21 December 2026 took 3162 s on eight cores,
  with block decks of the same session beside it for its first 30 minutes.
  Its four stage decks ran about 41 minutes each with every core busy,
  after the booster's regulation strobe moved to kb_phases (31% less CPU
  time over the first 700 ns at tt).
- The first sign-off run after the booster rework ran beside the model's
  and the layout's work, about 15 simulations on eight cores, and the four
  stage decks reached the bench's 60-minute limit before they finished. The
  limit is now 100 minutes: the CPU time of a deck grows by half when every
  core is busy.

Model
-----

- The real-number model (``model/kb_stage.sv``) takes one parameter file a
  corner from block decks in ``bench/blocks_model/`` (``make model-params``):
  the loop gain and crossovers in hold and amplify, the unit capacitors by
  their ac current, the six thresholds on the ladder and the phase windows.
  Its bench (``python3 -m model.bench``) compares it with a stage sweep of
  one level a code, started awake from the mismatch bench's preset.
- Twelve sweep levels over 680 ns took 13 CPU-minutes for the sweep alone;
  one level a code over 430 ns brings the whole bench to about 12.
- The thresholds depend strongly on the common mode of the signal: at
  ss_hot 19 mV more moved comparator 5 from 187 to 160 mV. The threshold
  deck runs at the output common mode that the loop deck finds.
- The threshold read from the first decision moved by 3.5 mV with the ramp
  span, because decisions alternate over several mV. It is read from the
  share of decisions below, the mean of the output latch. With the latch
  clock every 5 ns tap kickback biased the thresholds by 3 to 11 mV; it runs
  every 50 ns as in the stage.
- A measure named t3 shadowed the node v(t3), and the ladder read 751 mV.
- With the CMFB plates floating at DC the model's loop deck found no
  operating point at ss_hot once VBST was 1.55 V. rshunt gives them a path.
- Against the value the next stage holds the model missed by 0.53 mV rms at
  tt, because the held value is about 0.3% of the residue smaller than the
  output when the switch opens. The bench compares at the output when the
  next stage samples.
- DR27: with the regulated vbc and the loop deck's crossovers the model
  bench gave 0.091 mV at tt, 0.21 mV at ss_cold, 0.27 mV at ss_hot and
  0.048 mV at ff_hot (the bench run alone at each corner, not recorded in
  ``runs/``). At ss_hot the difference was -1.2e-3 of the
  amplify step in every conversion, so the op-amp settled more slowly than
  a single pole at its 61 MHz crossover. The new settling deck
  (``bench/blocks_model/settling.spice``) switches the tails, cascode gates
  and CMFB as in the stage, and its amplify tails give 50.9 MHz at ss_hot.
  Run once more with the op-amp's phase inputs held in bank X's amplify
  state, as the loop deck holds them, the same fit gives the same rate
  within 0.8% at every corner, so the static and the switched op-amp agree.
  What differs is the crossover, which lies 3% (ff_hot) to 21% (ss_cold)
  above 1/(2 pi tau) of the tail. The model now takes 1/(2 pi tau) of the
  switched tails, and keeps the loop gains from the static point. The
  bench then gives 0.077 mV at tt, 0.059 mV at ss_cold, 0.043 mV at ss_hot
  and 0.047 mV at ff_hot (``signoff sim`` at each corner, recorded in
  ``runs/signoff/model_*.txt``), with 6.2 to 6.9 CPU-minutes a corner.
- The hold slews, overshoots and rings. An exponential fitted to its tail
  from 14 ns on spread by 160% over the windows at ff_hot, where the tail is
  down to tens of uV, and stopped with no time constant on one window when
  started at 10 ns. The hold's rate is read from the envelope of its error
  between 1% and 0.03% of its largest excursion instead, and the amplify's
  from the fitted tail, whose asymptote the remaining error needs.
- A vbc decoupling device drawn at a tenth of its width (a trial for the
  planted fault) raised vbc_dip to 54 mV at ss_cold but moved the amplify
  tail by less than 0.5%, so it was not chosen as the model's fault. The
  model's DAC decode and sampling switches are ideal, so the model does not
  follow a slip in kb_dacdrv: with unit 2 of bank X taking comparator 4 for
  VREFP, code +1 drives that unit to VREFP and VCM at once, and the model
  bench gives 77 mV at tt and ss_hot (the patch applied to a copy of the
  project, ``signoff sim`` at ss_hot and the bench run alone at tt). That
  slip is the planted fault of model_agreement.

- On the drawn core the model bench gives 1.52 mV at tt and 318 mV at
  ff_hot (run alone on the sign-off netlists with the extracted op-amp and
  banks). At tt the transistor residues carry the drawn op-amp's error of
  about -4.9 mV per volt of input (Layout), which none of the model's
  parameters holds. At ff_hot three of seven levels get another code in the
  model: it takes the comparators' thresholds at the loop bench's output
  common mode, while the stage's sits 36 mV lower at the decision. Not
  fixed; the row stands in the pending list.
