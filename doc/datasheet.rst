kombank datasheet
=================

kombank is the 2.5-bit first stage of a 10-bit, 20 MS/s pipeline ADC on IHP
SG13G2 with sg13_lv devices, delivered as an analog hard macro. The
sample-and-hold and the first MDAC are merged: two capacitor banks take turns,
one sampling the line for a whole clock period on bootstrapped switches while
the shared op-amp holds and then amplifies the other bank's sample by four.
Six comparators resolve 2.5 bits while the held value is on the output. Each
bank runs at 10 MS/s and there is no separate reset phase. The main figure is
the gain matching between the two banks.

The op-amp and the capacitor banks are drawn, and every figure of the
stage's own benches comes from their extracted layouts (Magic's extraction
with each drawn transistor's fingers merged) with every other block as its
schematic (xschem leaf cells with estimated wire loads inside the
hand-written stage netlist), unless a row says otherwise.

On the drawn core the stage does not yet meet its residue error. The
residue carries an error of about -4.9 mV per volt of input at tt, half of
it from the hold, which the design notes trace to the capacitance on the
op-amp's tail-steering and cascode-gate control lines, so no residue stays
within 1.5 mV and the wake-up time is not measured. At ff_hot that error
puts one residue 4.19 mV off, past the one input LSB that the function count
allows, although every code is within one step and every residue in range.
These rows stay pending. The output common mode at the comparators' decision
sits about 30 mV below VCM at ff_hot in steady state, which moves the outer
thresholds 49.5 to 59.5 mV out of 62.5 mV of redundancy, so a comparator
offset of a few mV can still cost a level there.

Pins
----

=================  =====  =====================================================
Pin                Dir    Use
=================  =====  =====================================================
VINP, VINN         in     line input, +-0.5 V differential around 0.6 V
VOUTP, VOUTN       out    hold and residue output, to the back end
VREFP, VREFN       in     0.85 and 0.35 V, charge for the DAC units only
VRLP, VRLN         in     the same voltages for the threshold ladder and the
                          booster's reference
VCM                in     0.6 V, output and bottom-plate common mode
VCMI               in     0.5 V, summing-node reset and op-amp input common
                          mode
IBIAS              in     20 uA at 27 C, PTAT, sunk by the macro, opened in
                          power-down
CLK                in     20 MHz, 50% duty
EN                 in     enable, asynchronous, low is power-down; low while
                          VDD and VDDD come up and until VBST has settled
                          at VDD (see Power-down and wake-up)
READY              out    the wake-up count is done; the residue is valid
                          only if EN rose from that settled state, not if EN
                          was high during the supply ramp or rose right
                          after it
D[5:0]             out    thermometer code of the six comparators
BANK               out    the bank whose code and residue are out (1 for X)
PHA                out    the back end's sampling phase
VDD, VDDD, VSS     power  analog supply, logic supply, common ground
=================  =====  =====================================================

Operating conditions
--------------------

=========================  ==============================================
Supply (VDD, VDDD)         1.14 to 1.26 V
Temperature                -40 to 85 C
Corners judged             tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C),
                           ss_hot (1.14 V, 85 C), ff_hot (1.26 V, 85 C),
                           with the kit's worst and best resistor and
                           capacitor corners at ss and ff
Clock                      20 MHz, each bank at 10 MS/s
Input                      +-0.5 V differential around 0.6 V
References                 VREFP, VRLP 0.85 V, VREFN, VRLN 0.35 V,
                           VCM 0.6 V, VCMI 0.5 V, each through 10 ohm
Bias                       20 uA at 27 C into IBIAS, PTAT
Next stage                 1 pF a side sampled on its bottom plates behind a
                           boosted switch, plus 0.1 pF of comparators
=========================  ==============================================

Specification
-------------

Each row gives the specification's limit and the figure at each corner at
which it is judged. "stage" is the stage bench (``bench/stage.spice``, 32
levels over every code after READY, reaching +-0.49 V), "loop" the ac loop
bench with its loops closed through kb_banks (``bench/loop.spice``), "ready
deck" the first 18 conversions after READY at ff_hot from a supply-up start,
59.5 to 83.5 mV outside the outer thresholds (``bench/stage_ready.spice``),
"mismatch" 30 fixed-seed samples at tt from the settled state
(``bench/mismatch.spice``). "Drawn core" means the op-amp and the banks
from their extracted layouts with every other block as its schematic. The
figures come from the clean-clone sign-off run of commit 36da625 (24 December 2026),
recorded in ``runs/signoff/``; the schematic-core mismatch figures come from
``make mismatch`` (``runs/mismatch_tt.txt``). The rows marked pending stand
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 18 14 12 12 12 12 20

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - function
     - 0 levels wrong
     - 0
     - 0
     - 0
     - 1
     - stage, drawn core (pending at ff_hot; a residue 4.19 mV off)
   * - function_ready (own row)
     - 0 levels wrong
     - 
     - 
     - 
     - 0
     - ready deck, drawn core
   * - residue_error
     - 1.5 mV
     - 3.19 mV
     - 2.64 mV
     - 2.00 mV
     - 4.19 mV
     - stage, drawn core (pending)
   * - wake_time
     - 2 us
     - not measured
     - not measured
     - not measured
     - not measured
     - stage, drawn core (pending)
   * - active_power
     - 5 mW at tt
     - 4.28 mW
     - 
     - 
     - 5.73 mW
     - stage, drawn core
   * - output common mode at the decision (printed)
     - 
     - -6.2 mV
     - +19.0 mV
     - +26.5 mV
     - -30.7 mV
     - stage, drawn core
   * - pm_hold
     - 60 deg
     - 70.5 deg
     - 74.2 deg
     - 74.6 deg
     - 66.5 deg
     - loop, drawn core
   * - pm_hold, op-amp alone drawn
     - 60 deg
     - 67.5 deg
     - 71.2 deg
     - 71.7 deg
     - 63.7 deg
     - ``signoff/kb_opamp.toml``
   * - pm_hold, banks alone drawn
     - 60 deg
     - 68.8 deg
     - 72.5 deg
     - 73.0 deg
     - 64.8 deg
     - ``signoff/kb_banks.toml``
   * - pm_amplify
     - 60 deg
     - 88.8 deg
     - 91.3 deg
     - 91.7 deg
     - 85.8 deg
     - loop, drawn core
   * - pm_common_mode
     - 45 deg
     - 62.4 deg
     - 63.9 deg
     - 63.5 deg
     - 61.4 deg
     - loop, drawn core
   * - gain_match
     - 0.1%, mean and 3 sigma
     - +0.093%, -0.081%
     - 
     - 
     - 
     - mismatch, drawn core; +0.069%, -0.063% over 30 samples on the schematic core
   * - offset_match
     - 4 mV, mean and 3 sigma
     - +3.33 mV, -3.01 mV
     - 
     - 
     - 
     - mismatch, drawn core; +2.65 mV, -3.04 mV on the schematic core
   * - powerdown_current
     - 5 uA at ff_hot
     - 
     - 
     - 
     - 4.33 uA
     - ``bench/powerdown.spice``, drawn core
   * - model_agreement
     - 0.5 mV rms
     - 1.54 mV
     - 1.14 mV
     - 1.06 mV
     - 318 mV
     - model bench, drawn core (pending); 0.043 to 0.077 mV on the schematic core
   * - sndr, sfdr (stretch)
     - 58 dB, 64 dBc
     - 60.4 dB, 69.8 dBc worst
     - 
     - 
     - 
     - model, with each mismatch sample's bank figures; 60.6 dB, 72.6 dBc worst on the schematic core
   * - sequencer bench
     - 0 failures
     - 0
     - 
     - 
     - 
     - Icarus, RTL
   * - sequencer flow
     - slack at least 0, 5% derate, 0 violations
     - setup 24.15 and 24.58 ns, hold 0.289 and 0.122 ns (slow and fast
       Liberty corners), 0 violations
     - 
     - 
     - 
     - OpenROAD flow, routed

The op-amp's DC gain over +-0.5 V of output is 72.7 dB at ss_hot and ff_hot
and 81.1 dB at ss_cold (``bench/opamp_dc.spice``), under the 80 dB that the
residue budget assumed. The residue error above includes it.

The kit's model cards rate sg13_lv_nmos and sg13_lv_pmos for 1.6 V
(VGS_MAX, VGD_MAX and VDS_MAX). The boosted rail VBST, which reaches the
drivers' gate oxide, exceeds that in the stage run at every corner: its
highest value is 1.603 V at tt, 1.610 V at ss_cold, 1.607 V at ss_hot and
1.628 V at ff_hot (stage, schematic, start-up included). The project's own
row boost_max holds it at 1.65 V.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise is an estimate from ``.noise`` of the circuit held in
each phase (``bench/blocks/kb_stage_noise.spice``, schematic, recorded in
``runs/blocks.txt``). The sampled kT/C noise, the hold noise left on CS when it
floats and the amplify noise divided by four are added as independent.

=========================  ===========  ===========
Input-referred, uV rms     tt           ss_hot
=========================  ===========  ===========
sampling (kT/C)            35.5         36.4
hold, left on CS           68.5         72.4
amplify / 4                49.7         53.2
whole stage                91.7         96.9
=========================  ===========  ===========

This is above the plan's 80 uV and costs about 0.5 dB of SNR against 10-bit
quantization (282 uV). It rose by about 5 uV with the op-amp of 21 December
2026. The PMOS loads of the first stage give about 40% of
it, the input pairs 18% and kT/C 16%.

Power-down and wake-up
----------------------

With EN low the bias is cut, IBIAS is opened, every latch and flip-flop is
reset, CLK is stopped at the pin and the outputs are pulled to VSS. The
supply current is 4.31 uA at ff_hot (VDD 2.15, VDDD 1.10, VCMI 1.02, VCM
0.02 uA; power-down deck of 21 December 2026, schematic). The vbc
regulator's pass device is stacked off in power-down. When EN rises the sequencer raises RUN after two cycles: the bias,
the booster and the CMFB settle with both banks in reset and the op-amp
parked at VCM. The park is released on the edge that starts the first hold,
and READY rises four periods later, 0.89 us after EN. The output common mode
at the comparators' decision settles from the park state over those holds
(at ff_hot 150 mV below VCM in the first and 46 mV in the second, which
moves the outer thresholds beyond the redundancy), and the first residue
taken with READY high is that of the fifth hold. wake_time, from EN to the
first conversion after which every residue stays within 1.5 mV, is not
measured on the drawn core, where no residue stays within 1.5 mV.

The wake-up count assumes that VBST starts at VDD, where the park device
holds it during a power-down, and the wake-up figures start from that state
(the stage bench presets it there). EN must therefore be low while VDD and
VDDD come up, and must stay low until VBST has settled at VDD through the
park device, as after any power-down. EN is the sequencer's only reset. If
EN is high during the supply ramp or rises right after it, VBST is still
well below its regulated level when the count ends, and READY can rise
before the residue is valid; with EN high through the ramp the sequencer can
also start with READY already set. In stage runs outside the sign-off run
(not recorded in ``runs/``), with EN raised 130 ns after a 20 ns supply ramp
at ss_cold and with EN tied high through a 2 us ramp at tt, READY rose while
VBST was far below its level and the conversions after it were wrong. With
EN raised 0.7 us after the supplies at ss_cold and the schematic core, every
conversion after READY was right.

Interface timing
----------------

The back end samples the residue when PHA falls. PHA falls one gate after the
buffered CLK rise, and nothing else in the stage moves until kb_phases' own
delayed clock arrives, so the output holds still for at least 1 ns after the
back end's switch has opened (hold margin 1.75 ns at tt, 1.65 ns at ff_hot in
the stage bench). D[5:0] and BANK are valid while PHA is high; PHA rises only
once every comparator has decided and the code has passed the DAC decode.

Layout
------

The op-amp (about 94,600 um2) and the banks (about 262,000 um2, 1036 x
253 um) are drawn by ``layout/kb_opamp_layout.py`` and
``layout/kb_banks_layout.py`` with the kit's device generators. The banks put
the X and Y units of each side in one row of 18, interleaved and mirrored
about the middle so that each group has its centroid there, with a dummy unit
on VSS at each end. DRC with the kit's KLayout decks is clean and LVS matches
for both.

.. image:: kb_opamp_layout.png
   :width: 100%

.. image:: kb_banks_layout.png
   :width: 100%

Model
-----

``model/kb_stage.sv`` is a real-number model of the stage for Icarus
(``iverilog -g2012``), with the ports ``clk``, ``en``, real ``vin`` and
``vout`` (differential volts), ``d[5:0]``, ``bank``, ``pha`` and ``ready``. It
reads one parameter file at time zero, named by ``+params=FILE``; the files of
the four corners are in ``model/params/`` and are written by
``make model-params`` from block decks, with the settling rates of the
op-amp switched as in the stage. ``model/README.md`` gives its equations and
``model/kb_stage_tb.sv`` is an example testbench.

Block figures
-------------

Each row names the block deck in ``bench/blocks/`` and the corner. The
figures are recorded in ``runs/blocks.txt``, which was collected from the
last run of each deck while the cells were designed. A deck that uses a
neighbouring cell (kb_subadc uses kb_phases) may have run before that cell's
last change; ``make blocks`` runs every deck again and rewrites the record.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Value
     - Deck, corner
     - Budget
   * - kb_opamp
     - phase margin, hold and amplify, loops through kb_banks
     - 62.6 and 86.6 deg (worst)
     - ``bench/loop.spice``, ff_hot
     - 60 deg
   * - kb_opamp
     - common-mode phase margin
     - 55.2 deg (worst)
     - ``bench/loop.spice``, ff_hot
     - 45 deg
   * - kb_opamp
     - A0 in amplify, idle paths present
     - 77.0 dB (worst)
     - ``bench/loop.spice``, ss_hot
     - 80 dB, missed
   * - kb_opamp
     - crossover, hold and amplify
     - 89.1 and 71.0 MHz
     - ``bench/loop.spice``, tt
     - about 105 and 65 MHz
   * - kb_opamp
     - power
     - 2.97 mW
     - ``kb_opamp_op``, tt
     - 3.2 mW
   * - kb_opamp
     - input-referred noise in hold, estimate from .noise
     - 172 uV rms
     - ``kb_opamp_noise``, tt
     - about 80 uV, missed
   * - kb_opamp
     - bank offset difference, sigma of 10 seeds
     - 0.37 mV
     - ``kb_opamp_offset``, tt
     - 3 sigma under 3 mV after a gain of 2.2
   * - kb_banks
     - on-resistance with VBST at 1.5 V: reset, CF array at 0.85 V, DAC unit to VREFP and to VREFN
     - 92, 27.5, 110, 127 ohm
     - ``kb_banks_ron``, ss_cold
     - 100, 40, 150, 150 ohm
   * - kb_banks
     - sampling kick left at the sampling instant, -0.5 to +0.5 V
     - under 1 uV
     - ``kb_banks_kick``, ss_cold
     - part of 0.5 mV of settling
   * - kb_banks
     - residue error with an ideal bench amplifier
     - -0.30 to +0.20 mV
     - ``kb_banks_transfer``, tt
     - part of 1.5 mV
   * - kb_bootsw
     - on-resistance over 0.35 to 0.85 V
     - 20.9 to 25.7 ohm
     - ``kb_bootsw``, ss_cold
     - 100 ohm
   * - kb_boost
     - VBST in conversion, lowest and highest over ss_cold, tt and ff_hot
     - 1.526 and 1.608 V (1.632 V at the end of start-up, ff_hot)
     - ``kb_boost``
     - at least 1.5 V; the kit's model cards rate the sg13_lv gate oxide
       for 1.6 V, which VBST exceeds
   * - kb_boost
     - settling after RUN
     - 484 ns (ss_cold), 330 ns (tt), 251 ns (ff_hot) to within 10 mV
     - ``kb_boost``
     - inside the wake-up
   * - kb_phases, kb_dacdrv
     - next stage's switch open to first phase at CLK rise
     - 1.39 ns
     - ``kb_edges``, ff_hot
     - about 1 ns
   * - kb_comp
     - offset sigma, 20 seeds
     - 6.4 to 8.1 mV
     - ``kb_comp_offset``, tt
     - 10 mV
   * - kb_comp
     - decision time within 0.5 mV of the trip point
     - 0.87 ns
     - ``kb_comp_offset``, ss_cold
     - 1 ns
   * - kb_phases
     - smallest non-overlap gap
     - 0.505 ns
     - ``kb_phases``, ff_hot
     - 0.4 ns
   * - kb_dacdrv
     - code to switch phase
     - 0.35 ns
     - ``kb_dacdrv``, ss_hot
     - 1.5 ns
   * - kb_ladder
     - current
     - 13.9 uA
     - ``kb_ladder``, ss_cold
     - 20 uA
