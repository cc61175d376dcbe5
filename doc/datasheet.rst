kombank datasheet
=================

kombank is the 2.5-bit first stage of a 10-bit, 20 MS/s pipeline ADC on IHP
SG13G2 with sg13_lv devices. Two capacitor banks share one op-amp and take
turns: one samples the line for a whole clock period while the op-amp holds
and then amplifies the other's sample. All figures below come from the
schematic (xschem leaf cells with estimated wire loads and the hand-written
stage netlist). No block is drawn yet, so no figure comes from an extracted
layout.

Operating conditions
--------------------

=========================  ==============================================
Supply (VDD, VDDD)         1.14 to 1.26 V
Temperature                -40 to 85 C
Clock                      20 MHz, each bank at 10 MS/s
Input                      +-0.5 V differential around 0.6 V
References                 VREFP, VRLP 0.85 V, VREFN, VRLN 0.35 V,
                           VCM and VCMI 0.6 V, each through 10 ohm
Bias                       20 uA at 27 C into IBIAS, PTAT
Next stage                 1 pF behind a boosted switch, plus 0.1 pF
=========================  ==============================================

Stage figures
-------------

The stage figures are filled from ``signoff run`` as they are measured. See
the results table of the README, which names the run of each figure.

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
     - 1.5 to 1.65 V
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
