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
- The PMOS cascode was in triode at ff_hot (0.18 V of Vsd against about
  0.24 V needed). Wider PMOS loads and cascodes and a 17 kohm instead of a
  22 kohm vpc resistor fixed it.
- Power-down drew 4.8 uA from VDD at ff_hot. NMOS mirror outputs at zero Vgs
  with the whole supply on the drain leak about 20 nA/um. Series switches in
  the stacks and two fewer pull-ups brought it to 0.44 uA.

kb_banks
--------

- The CS bottom-plate switch and the CF2 to CF4 output switches opened on
  the same hld edge. Their channel charge moved the summing node while CS was
  still tied to VCM, so CS kept a charge that depended on the held value
  (-1.8 to +1.4 mV of residue error at tt with an ideal amplifier in the
  block bench). The CS switch now has its own phase, hcs, that opens about
  0.3 ns before hld, and the error is -0.30 to +0.20 mV (-0.48 to +0.16 mV at
  ss_cold).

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
- VBST dips 51 mV below its target after the hld edge at ss_cold. At the
  ratio of 1.4 times VDD the 0.85 V paths of kb_banks then miss their
  on-resistance budgets (about 44 ohm for the array path and 180 ohm for a
  DAC unit). A ratio of 1.43 would meet them but raises the gate stress of
  the drivers, which already see 1.82 V at ff_hot. Still open.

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
- Two of the first eight mismatch samples stopped with 'time reversal in
  Icarus Shim VPI': ngspice rejected a time step after the co-simulated
  sequencer had already moved on. The run is void and its figures are
  missing. Not fixed yet. The sequencer could run under Verilator through
  d_cosim instead, or the mismatch bench could use the synthesized netlist
  as the power-down bench does.
- A stage transient took about 0.09 s of CPU for each time point, twice what
  the CPU budget assumed. ngspice lowers the truncation tolerance trtol from 7
  to 1 whenever XSPICE devices are present (here the co-simulated sequencer
  and its bridges), which nearly doubled the time points. The benches set
  xtrtol=7, which halved the run time of the first 400 ns.
- With reltol at 1e-4 the stage bench needed about 110 CPU-minutes at tt
  and a mismatch sample about 20, which put the whole sign-off run near two
  hours on eight cores. The benches run at ngspice's default reltol of 1e-3.
  On the first mismatch sample (seed 1, tt) the bank figures at 1e-3 were
  0.021% and 0.022 mV. The same deck at 1e-4 was stopped before it
  finished, so the effect of the tolerance on these figures is not measured
  yet.
