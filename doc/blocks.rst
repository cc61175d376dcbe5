Block interfaces
================

The stage netlist (``stage/kombank.spice``) joins the leaf cells below by
port name. Every leaf is an xschem schematic in ``xschem/`` with a symbol of
the same name, and its subcircuit ports come in the order of the tables.
Logic levels are 0 and VDDD. A signal with the suffix ``_b`` is a boosted
phase that swings from 0 to VBST (1.55 V, regulated against VRLP) and drives
only NMOS switch gates. The suffix ``_n`` marks a VDD-level phase that is low
while its PMOS switch is closed, and ``_v`` a VDD-level phase for a plain
NMOS switch.

Clocking
--------

CLK runs at 20 MHz. The divider output ``bank`` toggles at every CLK rise.
In a period with ``bank`` high, bank X is processed (hold while CLK is high,
amplify while CLK is low) and bank Y samples the line. With ``bank`` low the
roles swap. All phases are high when their switch is closed.

At CLK rise the following happens in this order:

#. PHA falls one gate after the buffered CLK (kb_dacdrv gates it with
   ``clk``), and the back end's switch opens.
#. Nothing else moves until kb_phases' own clock arrives. It runs through
   four delay cells behind the clock gate, about 1.7 ns at tt, so every
   phase below comes at least 1 ns after the back end's switch has opened.
#. ``amp`` falls, and the DAC drives of the bank that was amplifying end.
#. ``rst`` of the sampling bank falls. This is its sampling instant.
#. ``smp`` of the sampling bank falls (input switch and CF to VCM open).
#. ``prc`` of the bank that was amplifying falls (CF1 leaves the output).
#. After the non-overlap gap, ``hld``, ``hcs`` and ``prc`` of the new bank
   rise, ``ext`` rises, and the tail moves: the new bank's ``t`` rises and the old
   one's falls about 0.5 ns later, so the tail source never opens.
#. After the same gap, ``rst`` and ``smp`` of the bank that was amplifying
   rise, and it starts sampling.

At CLK fall ``hcs`` falls first and CS floats. About 0.3 ns later ``hld``
and ``ext`` fall and CF2 to CF4 leave the output. Because CS is already open
when the output switches inject their channel charge, that charge no longer
depends on the held value. ``lat`` and ``amp`` rise after the gap that
follows ``hld``, the comparators decide, and the DAC drives follow their
rails. PHA rises only once every comparator has decided and the code has
passed the DAC decode.

The non-overlap gap is at least 0.4 ns at ff_hot and must cover the path
from ``smp`` through kb_dacdrv and kb_boost to the DAC switches. ``hcs``
falls at least 0.2 ns before ``hld`` at ff_hot.

Reset states
------------

==================  ====================================================
State               Phases
==================  ====================================================
power-down (RUN=0)  ``rstx``, ``rsty`` high; every other phase low; the
                    divider and all latches reset
reset (READY=0)     ``rstx``, ``rsty``, ``smpx``, ``smpy`` and ``ext``
                    high; ``hld``, ``hcs``, ``prc``, ``amp``, ``tx``,
                    ``ty`` and ``lat`` low; ``cm1``, ``cm2`` and ``ckp`` running
run (READY=1)       as in Clocking
==================  ====================================================

kb_phases
---------

Phase generator from sg13g2_stdcell gates, supplied from VDDD.

=========  ===  ========================================================
Port       Dir  Use
=========  ===  ========================================================
clk        in   buffered CLK
run        in   from the sequencer; low stops and resets everything
ready      in   from the sequencer; low holds both banks in reset
bank       out  divider output, 1 while bank X is processed
rstx       out  summing-node reset of bank X (sample phase, opens first)
rsty       out  same for bank Y
smpx       out  input switch and CF to VCM of bank X (sample phase)
smpy       out  same for bank Y
hldx       out  hold of bank X: CF2 to CF4 to the output
hldy       out  same for bank Y
hcsx       out  hold of bank X: CS to VCM, opens before ``hldx``
hcsy       out  same for bank Y
prcx       out  CF1 of bank X on the output (hold and amplify)
prcy       out  same for bank Y
ampx       out  amplify window of bank X, to kb_dacdrv
ampy       out  same for bank Y
tx         out  tail to path X (0.5 ns overlap with ty)
ty         out  tail to path Y
ext        out  extra path on (hold)
lat        out  comparator evaluate (high) and reset (low)
cm1        out  CMFB phase while CLK is high
cm2        out  CMFB phase while CLK is low
ckp        out  gated clock for the booster's charge pump
strobe     out  evaluate window of the booster's regulation comparator
park       out  holds the op-amp parked until the edge that starts the
                first hold
ready_out  out  READY pin, four periods after the park release
vddd       pwr
vss        pwr
=========  ===  ========================================================

``strobe`` is the exclusive OR of the clock gate output and the second tap
of the four-cell guard chain. It is high for two delay cells (0.63 to
0.74 ns over the corners) after each edge of the gated clock and falls at
least 0.7 ns before ``ckp`` moves at the same edge. Like ``ckp`` it runs in
reset. The clock gate still passes the first CLK fall after RUN falls, so
one more pulse follows the fall of RUN, and kb_boost gates its comparator
with ``run`` to ignore it.

kb_comp
-------

Dynamic latch comparator with a signal pair and a threshold pair, and an SR
output latch. It decides ``op`` when ``inp - inn > thp - thn``.

=====  ===  ============================================================
Port   Dir  Use
=====  ===  ============================================================
inp    in   VOUTP
inn    in   VOUTN
thp    in   threshold, positive side (ladder tap)
thn    in   threshold, negative side (ladder tap)
lat    in   evaluate while high, reset while low
pd     in   power-down, resets the SR latch
op     out  high once it decided "above", low in reset
on     out  high once it decided "below", low in reset
q      out  SR-latched decision, held through the next reset
vdd    pwr
vss    pwr
=====  ===  ============================================================

Comparator *i* (1 to 6) has the threshold -312.5, -187.5, -62.5, +62.5,
+187.5 and +312.5 mV and drives D[*i*-1].

kb_ladder
---------

Sixteen rppd segments from VRLN (tap 0) to VRLP (tap 16), open in
power-down. Only the taps the comparators use come out.

=====  ===  ============================================================
Port   Dir  Use
=====  ===  ============================================================
vrlp   in   top of the ladder
vrln   in   bottom of the ladder
pd     in   power-down, opens the ladder
t3     out  tap 3, and so on for t5, t7, t9, t11 and t13
t5     out
t7     out
t9     out
t11    out
t13    out
vdd    pwr
vss    pwr
=====  ===  ============================================================

Comparator thresholds (thp, thn): 1 (t3, t13), 2 (t5, t11), 3 (t7, t9),
4 (t9, t7), 5 (t11, t5), 6 (t13, t3).

kb_dacdrv
---------

Decode from the comparator rails to the DAC switch phases, and PHA, from
sg13g2_stdcell gates on VDDD. Unit *k* (1 to 3) is CF2 to CF4.

==========  ===  =======================================================
Port        Dir  Use
==========  ===  =======================================================
op1..op6    in   comparator "above" rails
on1..on6    in   comparator "below" rails
ampx, ampy  in   amplify windows
smpx, smpy  in   sample phases (CF units to VCM while sampling)
clk         in   buffered CLK, ends PHA at once
dpx1..dpx3  out  unit k of bank X to VREFP on the p side, VREFN on the n
                 side: ``ampx & op(3+k)``
dnx1..dnx3  out  the reverse: ``ampx & on(4-k)``
dzx1..dzx3  out  unit k to VCM on both sides:
                 ``smpx | (ampx & on(3+k) & op(4-k))``
dpy1..dzy3  out  the same for bank Y
pha         out  back end's sampling phase: ``(ampx | ampy) & done & ~clk``,
                 with ``done`` delayed like the decode
vddd        pwr
vss         pwr
==========  ===  =======================================================

The port order is op1..op6, on1..on6, ampx, ampy, smpx, smpy, clk,
dpx1..dpx3, dnx1..dnx3, dzx1..dzx3, dpy1..dpy3, dny1..dny3, dzy1..dzy3, pha,
vddd, vss.

kb_boost
--------

Charge pump for the boosted rail VBST, regulated against VRLP, one
level-shifting driver for each boosted phase, and the VDD-level drives of
the PMOS and plain NMOS switches of kb_banks.

================  ===  =================================================
Port              Dir  Use
================  ===  =================================================
ckp               in   pump clock
strobe            in   regulation comparator evaluates while high, from
                       kb_phases
run               in   pump on; low lets VBST fall to VDD
rstx .. dzy3      in   26 bank phases: rstx hldx prcx smpx dpx1 dpx2 dpx3
                       dnx1 dnx2 dnx3 dzx1 dzx2 dzx3, then the same for y
cm1, cm2          in   CMFB phases
hcsx, hcsy        in   CS hold phases
vref              in   regulation reference (VRLP)
rstx_b .. dzx3_b  out  bank X drives: rstx_b hldx_b prcx_b smpx_b,
                       hldx_n prcx_n, dpx1_n .. dnx3_n (to the PMOS
                       units on VREFP), dpx1_v .. dnx3_v (to the NMOS
                       units on VREFN), dzx1_b dzx2_b dzx3_b
rsty_b .. dzy3_b  out  the same for bank Y
cm1_b .. hcsy_b   out  cm1_b cm2_b hcsx_b hcsy_b
vbst              out  boosted rail, for observation
vdd               pwr
vss               pwr
================  ===  =================================================

The regulation comparator compares 0.548 VBST with VRLP while ``strobe``
and ``run`` are both high. Its decision sets whether the pump delivers at
the ``ckp`` edge that follows, through one flop for the rising and one
for the falling edge of ``ckp``. The decision must be made before that
edge. The comparator samples VBST about 20 ns after the last delivery and
the last phase edge, because ``strobe`` comes from the guard chain of
kb_phases, ahead of every phase of the current edge.

kb_bootsw
---------

Bootstrapped input switch, one for each bank and side.

=====  ===  ============================================================
Port   Dir  Use
=====  ===  ============================================================
vin    in   VINP or VINN
vout   out  CS bottom plates of one bank and side
smp    in   closed while high (VDDD level)
vdd    pwr
vss    pwr
=====  ===  ============================================================

kb_banks
--------

Both banks on both sides: 32 cap_cmim units and their switches, and four
dummy units with both plates on VSS at the ends of the two drawn rows.

=========================  ===  ========================================
Port                       Dir  Use
=========================  ===  ========================================
bcsxp bcsxn bcsyp bcsyn    io   CS bottom plates, from kb_bootsw
sxp sxn syp syn            io   summing nodes, to the op-amp's pairs
voutp voutn                io   op-amp outputs
vrefp vrefn vcm vcmi       in   references
rstx_b .. dzx3_b           in   the 21 drives of bank X, in the kb_boost
                                order
rsty_b .. dzy3_b           in   the same for bank Y
hcsx_b hcsy_b              in   CS to VCM of bank X and bank Y
vdd                        pwr  n-wells of the PMOS switches
vss                        pwr  substrate
=========================  ===  ========================================

kb_opamp
--------

Three-path telescopic first stage, Miller-compensated common-source second
stage, switched-capacitor CMFB and power-down. The cascode bias vbc of the
three paths comes from kb_vbcreg, a child cell: an error amplifier and a
PMOS pass device hold vbc on the supply-tracking reference vbr, and about
100 pF of NMOS decoupling carries the gate charge that the switched cascode
gates draw at each hold start. The input common mode is VCMI, 0.50 V.

=====================  ===  ============================================
Port                   Dir  Use
=====================  ===  ============================================
sxp sxn                in   pair X gates (bank X summing nodes)
syp syn                in   pair Y gates
voutp voutn            out  outputs, ``voutp - voutn = -A (sxp - sxn)``
vcm vcmi               in   output and input common mode
ibias                  in   bias current in, opened in power-down
tx ty ext              in   path enables (VDDD level)
pd                     in   power-down: bias cut, IBIAS open
park                   in   reset: outputs and CMFB held at nominal
cm1_b cm2_b            in   boosted CMFB phases
vdd vss                pwr
=====================  ===  ============================================
