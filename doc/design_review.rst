Design review
=============

The plan was reviewed before design by reading and hand calculation. Each row
below is a failing case found then, its severity, what the design does about
it and the run that covers it. A run named as pending in ``signoff/pending``
has not passed yet. Rows S1 and S2 were found by stage runs with the drawn core,
not by the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At 1.14 V and ss_cold both devices of a transmission gate at VCM,
       VCMI, the references or the output sit below threshold.
     - blocks the specification
     - Every such switch is an NMOS driven from a boosted phase (kb_boost,
       1.55 V regulated against VRLP, see DR16), with a PMOS beside it where
       it carries the output swing. The DAC units are PMOS to VREFP and NMOS
       to VREFN from VDD-level phases. On-resistance budgets at ss_cold with
       VBST at 1.5 V are 40 ohm for an array path, 150 ohm for a DAC unit
       and 100 ohm for the reset (DR22).
     - ``bench/blocks/kb_banks_ron.spice`` at ss_cold, and every ss_cold row
   * - DR2
     - The hold margin was budgeted at 60 degrees with poles left out, and
       gm1 rises about 29% at -40 C under a fixed bias.
     - risks pm_hold
     - IBIAS is PTAT. The margin is aimed at 70 degrees in the one-pole
       estimate with every pole at both cap corners.
     - loop bench (pm_hold_deg, pm_amplify_deg, crossovers) at every corner
   * - DR3
     - With one cascode shared by pairs X and Y, the idle pair conducts
       between the output-side nodes and A0 falls 10 to 15 dB when hot.
     - risks residue_error
     - Three paths with their own cascodes. The idle path's tail opens and
       its cascode gate goes to VSS.
     - loop bench (a0_db with the idle paths present), residue_error at
       ss_hot and ff_hot
   * - DR4
     - Ladder current through 10 ohm on VREFP and VREFN makes every DAC step
       0.8 mV short, which no common offset removes.
     - risks residue_error
     - The ladder has its own pins, VRLP and VRLN.
     - stage bench, which drives every reference through 10 ohm and covers
       all seven codes
   * - DR5
     - A next-stage switch that closes while the comparators decide pulls
       the output by about 0.2 V and flips a code.
     - risks function
     - PHA rises only once every comparator has decided and the code has
       passed the decode.
     - stage bench, whose level order puts opposite extreme residues next to
       each other, at every corner
   * - DR6
     - The per-instance draws of l and w and the true noise gain of about
       2.2 give 3 sigma of about 4.1 mV of bank offset.
     - risks offset_match
     - Each input device is at least eight separate instances, L at least
       0.5 um and WL about 350 um2.
     - mismatch bench (offset_diff_mv), 30 seeds
   * - DR7
     - With the clocks gated a latch can rest at its metastable point and
       draw tens of uA.
     - risks powerdown_current
     - Every latch and flip-flop is reset from power-down.
     - power-down bench, which drives the circuit into power-down in a
       transient
   * - DR8
     - The co-simulated sequencer draws no current, and IBIAS had no path in
       the budget.
     - risks powerdown_current
     - Only the EN synchronizer and a clock gate see CLK in power-down. The
       power-down bench runs the sequencer's synthesized netlist at
       transistor level, and the macro opens IBIAS.
     - power-down bench
   * - DR9
     - The CMFB capacitors can hold up to 1.2 V of error after power-down,
       and 20 to 40 refresh cycles pass before the output common mode
       settles.
     - risks wake_time
     - Op-amp outputs and CMFB capacitors are held at their nominal charge
       in power-down and reset.
     - stage bench, which starts from outputs preset to a rail
   * - DR10
     - The first CPU budget came to about 45 minutes on 8 cores.
     - blocks CI
     - Short mismatch runs, a stage run of 2 us past EN plus 32 conversions,
       faults aimed at short benches.
     - the CI time recorded in the README
   * - DR11
     - A hold error reaches the residue almost doubled, so 7.5 time
       constants in hold give 0.51 mV at full scale.
     - minor
     - Hold settles to 9 time constants.
     - residue_error at ss_hot
   * - DR12
     - The gain-matching factor between banks was taken as two times
       sqrt(1.25) sigma_u.
     - checked, not a fault
     - The differential gain averages the two sides, so sqrt(1.25) sigma_u
       stands. The unit is 2500 um2 for margin.
     - mismatch bench (gain_diff_pct), 30 seeds

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - Routing in the drawn banks can add 15 fF between a summing node and
       the bottom plate of CF1, which scales the residue by 0.4% (2 mV at a
       0.5 V residue) while the schematic passes.
     - risks residue_error
     - The residue and phase-margin rows are to be judged on the extracted
       op-amp and banks, in analog configurations with DRC and LVS.
     - pending: the layout of the core is not drawn yet
   * - DR14
     - A ladder switch left on draws up to 20 uA from VRLP, and an output
       hold switch can draw from VCM, while a figure of VDD, VDDD and IBIAS
       alone stays under 5 uA.
     - risks powerdown_current
     - idd_ua sums the magnitudes of the currents of VDD, VDDD, IBIAS,
       VREFP, VREFN, VRLP, VRLN, VCM and VCMI.
     - power-down bench, and the measurement's test of opposite currents

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - At CLK rise the output moved 0.45 ns after CLK, before PHA had
       fallen at the pin and before the next stage's switch opened, so
       every residue carried the charge of the DAC switches (2.3% of the
       residue at tt, 14 of 32 levels wrong).
     - blocks function
     - PHA falls one gate after the buffered CLK. kb_phases runs its own
       clock through four delay cells, so no phase moves until at least
       1.37 ns after the next stage's switch has opened (ff_hot). The stage
       bench reads each residue from the next stage's capacitors and prints
       hold_margin_ns.
     - block deck kb_edges at ss_cold, tt and ff_hot (``runs/blocks.txt``);
       stage bench, function_tt and hold_margin_ns
   * - DR17
     - One stage run cost about 65 CPU-minutes with a 0.1 ns step, and the
       sign-off run about 95 minutes on 8 cores. A larger step stopped with
       'timestep too small'.
     - blocks CI
     - The stop came from the booster's RC-delayed comparator clock, now a
       chain of delay cells. The stage deck uses a 0.4 ns maximum step and
       the other decks of the stage 0.5 ns or more, the stage
       bench starts its 32 levels at the first conversion after READY, and
       the mismatch and power-down benches start from the settled state.
     - CI time recorded in the README; tolerance comparison in
       ``runs/tolerance.txt``
   * - DR18
     - Two of eight mismatch samples stopped with a time reversal of the
       co-simulated sequencer.
     - blocks offset_match and gain_match
     - The stage, mismatch and power-down benches run the synthesized
       sequencer at transistor level. The wake-up deck co-simulates the RTL
       beside that netlist at every corner, after the input bridge lost the
       undefined band that made Icarus count each CLK edge twice.
     - 30 mismatch samples in the sign-off run, with no time reversal but
       sample 19 void from a failed operating point (pending); wake-up bench
       (sequencer_cosim)
   * - DR16
     - kb_boost regulated VBST to 1.4 times VDD, which put 1.82 V across the
       thin gate oxide of the drivers at ff_hot, against the kit's rating
       of 1.6 V.
     - blocks release
     - VBST is regulated against VRLP to 1.55 V, and each decision of the
       regulator sets one delivery of the pump. The DAC units to VREFP are
       PMOS and those to VREFN plain NMOS, from VDD-level cells, and each
       switch on the output swing has a PMOS beside its boosted NMOS.
       VBST still exceeds 1.6 V in the stage bench (schematic): 1.603 V at
       tt, 1.628 V at ff_hot.
     - block deck kb_boost at ss_cold, tt and ff_hot, kb_banks_ron at
       ss_cold with VBST at 1.5 V (``runs/blocks.txt``)
   * - DR19
     - Power-down drew 8.6 uA at ff_hot: VCM through the output parks into
       the second-stage sinks, and a clock still running through the input
       buffer and the synchronizer.
     - blocks powerdown_current
     - The outputs go to VSS in power-down and to VCM only while the
       op-amp is biased. CLK is gated with EN at the pin.
     - power-down bench at ff_hot (powerdown_current)
   * - DR22
     - The CS bottom plates kick the summing node when sampling starts, and
       through a 250 ohm reset switch the kick would not settle at ss_cold.
     - risks residue_error
     - The reset switch is 28 um, 92 ohm at ss_cold with VBST at 1.5 V.
     - block deck kb_banks_kick at ss_cold (``runs/blocks.txt``) and
       residue_error at ss_cold
   * - DR21
     - The loop bench built its feedback networks from its own capacitors
       and resistors, so the phase margins never saw the switches of
       kb_banks.
     - risks pm_hold once drawn
     - The loop bench instantiates kb_banks and kb_bootsw, with the gates
       held at their hold or amplify levels and bank Y sampling. pm_hold
       fell by about 2 degrees (62.6 at ff_hot).
     - loop bench at every corner (pm_hold, pm_amplify, pm_common_mode)
   * - DR20
     - The mismatch levels inside code 0 turn a 0.1% bank gain difference
       into 0.24 mV of residue, the size of a run's settling and tolerance
       errors.
     - risks gain_match
     - Two levels for each bank inside code +3, 360 and 470 mV, so 0.1%
       gives 0.44 mV. The low level sits 47.5 mV (about six comparator
       sigmas) above its threshold, after one of 30 samples decided 345 mV
       as code +2. The run of one sample at both tolerances is not made
       yet.
     - mismatch bench at tt (gain_match, offset_match)
   * - DR23
     - In power-down the pump is off and VBST sits at VDD, so at ss_cold
       boosted parks of the outputs and summing nodes have no overdrive and
       RUN starts from wherever leakage left them.
     - risks wake_time at ss_cold
     - The outputs are parked by a VDD-level transmission gate to VCM while
       the op-amp is biased and by an NMOS to VSS in power-down (DR19). The
       summing nodes stay on their boosted reset switches through the
       wake-up, which act once the pump has raised VBST, and READY comes
       after the wake-up count, which covers the booster's settling.
     - stage bench at ss_cold, which starts from outputs and the CMFB node
       preset to a rail (function, residue_error, wake_time)

Review of the whole stage with its drawn core
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR24
     - vbc came from a diode stack with about 8 kohm of DC source
       resistance, and the switched cascode gates drew 0.73 pC from it a
       period. It sagged by about 120 mV at ss_hot and left the pair at
       56 mV of Vds.
     - blocks function and residue_error at ss_hot
     - kb_vbcreg regulates vbc against the old stack, now the reference
       vbr, with a 40 um PMOS pass device, a 20 uA bleed and about 100 pF
       of NMOS decoupling. The gate switches are a 16 um PMOS and a 1 um
       NMOS to VSS. The regulator's margin and start-up are rows of the
       stage's configuration.
     - ``bench/vbcreg.spice`` (vbcreg_pm_low, vbcreg_pm_high,
       vbcreg_startup) and the switched deck (vbc_dip, pair_headroom) at
       every corner; stage bench
   * - DR25
     - With VCMI at 0.60 V the pair had 152 mV of Vds at ss_hot and A0 was
       72 to 77 dB over the swing.
     - risks residue_error
     - VCMI is 0.50 V, set from the DC sweep, and vbr sits 30 mV lower. A0
       over +-0.5 V still misses 80 dB at the hot corners (72.7 dB in hold)
       after three attempts, recorded in the design notes.
     - ``bench/opamp_dc.spice`` (opamp_a0, pending at ss_hot and ff_hot)
   * - DR26
     - The loop bench loaded hold with the next stage's switch closed,
       while PHA has opened it before the hold starts.
     - risks pm_hold once extracted
     - The hold instance's next-stage switch is open. The hold margin rose
       by about 2 degrees (71.8 at ff_hot).
     - loop bench at every corner; the extracted core follows with the
       stage rows on the extracted layout
   * - DR27
     - The benches and the model took the op-amp at a static operating
       point with vbc unloaded.
     - risks model_agreement
     - With vbc regulated the switched deck holds the pair at 215 mV or
       more at ss_hot in operation. The model's settling rates come from a
       deck of the switched op-amp. Held in its amplify state the op-amp
       settles at the same rate within 0.8%, while the loop deck's
       crossover lies 3 to 21% higher.
     - model_agreement at every corner (model bench)
   * - DR28
     - The 32 levels stopped at 0.48 V and gave each bank one sign of each
       pair.
     - hides residue_error
     - 16 magnitudes, each with both signs, reach +-0.49 V, cover every
       code at least four times, and change sign every two conversions
       (``tools/stage_levels.py``).
     - stage bench at every corner
   * - DR29
     - The booster's own delay chain for its regulation strobe took 13 to
       16% of a period's time points.
     - blocks the extracted rows in CI
     - The strobe comes from taps of kb_phases' guard chain.
     - CPU time of the stage deck, recorded in the README
   * - DR30
     - No regulator answers the 0.73 pC drawn in about 0.4 ns at each hold
       start.
     - risks residue_error at ss_hot and ss_cold
     - About 100 pF of decoupling on vbc. The step is 5.8 to 6.4 mV at
       every corner. The slow regulator recovers only about 1 mV of it
       5 ns into hold, which the plan's 2 mV did not allow. The step is
       common to both sides, and the deck's residue errors stay within
       0.71 mV.
     - switched deck (vbc_dip, vbc_5ns_mv printed) at every corner
   * - DR31
     - VCMI of 0.55 to 0.60 V left the pair under 0.2 V at ss_hot, and the
       extra pair ran at several times the main pair's density.
     - risks residue_error at ss_hot
     - VCMI 0.50 V and an extra pair of 176 um. The tails keep 186 mV
       (main) and 162 mV (extra path) at ss_cold.
     - ``bench/opamp_dc.spice`` (tail and pair Vds printed)
   * - DR32
     - Merging separate instances in an extracted netlist merges their
       mismatch draws.
     - risks gain_match
     - The benches simulate the drawn blocks from Magic's extraction with
       only the fingers of each drawn transistor merged, one instance for
       each schematic instance. ``layout/merge_fingers.py`` stops if a
       MIM unit is merged with another or a schematic transistor has no
       drawn fingers, and prints the instance count.
     - ``make build``, ``tests/test_layout.py``, mismatch bench at tt on
       the extracted core
   * - DR33
     - The stage bench read the residue across the next stage's
       capacitors after its bottom-plate switch had added its own charge.
     - makes residue_error too harsh
     - The residue is the output when the next stage's top plates open.
       The value across the capacitors is printed as held_gain_pct.
     - stage bench at every corner, tests of both readings
   * - DR34
     - The stage bench did not print the boosted rail's highest value.
     - hides the oxide rating
     - vbst_max over the whole run, held by the row boost_max.
     - stage bench at every corner (boost_max)
   * - DR35
     - The bank gain difference reached 0.116% at 3 sigma on a second
       draw, because unfinished settling spread each bank's gain.
     - blocks gain_match on another draw
     - The output's movement over the last 5 ns of amplify is printed by
       the stage and mismatch posts (amp_drift_mv), and by the mismatch
       post for each bank (amp_drift_x_mv, amp_drift_y_mv) with each
       bank's gain: 0.42 to 0.59 mV. The extra residue of bank X on the
       new op-amp came from the bench's hand-typed preset, which is now
       generated (``make settled-state``). On the locked draw gain_match
       gives +0.069% and -0.063% at mean and three sigma, each bank's gain
       spreads by 0.014% sigma, and the circuit adds 0.0039% sigma to the
       capacitor ratios' difference; the worst sample is explained in the
       design notes.
     - mismatch bench at tt (``make mismatch``, ``runs/mismatch_tt.txt``)
   * - S1
     - Extracted core: the banks' residues carry different offsets and
       one level's residue varies between conversions, so per-bank offset
       removal fails too; higher output common mode moves ss_cold and
       ss_hot thresholds.
     - blocks residue_error, wake_time and function
     - Summing nodes, first-stage outputs, outputs and the common-mode
       loop's nets routed between vss shields with mirrored neighbours.
       Bank split 0.1 to 0.3 mV; an error proportional to the input
       (about -4.9 mV/V at tt) and a common mode 36 mV low at ff_hot
       remain.
     - stage bench at every corner, ``kb_core_split`` block deck; pending:
       residue_error, wake_time, function, model_agreement
   * - S2
     - ff_hot: READY one period after the park release; the first residue
       taken with READY high is decided 46 mV below VCM.
     - blocks function
     - READY four periods after the park release.
     - ``bench/stage_ready.spice``, row function_ready
