.. ===========================================================================
.. simulator_setting.rst -- choice of the converter's simulator setting
.. ===========================================================================

Simulator setting
=================

1. Setting in use
-----------------

Every deck that feeds or judges the converter runs with Gear integration at
reltol 1e-3 (``method=gear reltol=1e-3``). The setting is given once, in the
``[spice]`` options of signoff/amendgain_adc.toml, and reaches each deck
through the kit header. No bench deck carries a setting of its own, and the
whole-converter, residue-chain and residue decks add none.

2. Comparison
-------------

The study ``make setting-study`` runs 300 ns of the fast-mode converter from
its first track phase, after the start-up hold, with each candidate setting,
and compares the residues that each stage holds at the fall of the early
phase. The chain multiplies an error by g at every step, so two figures are
compared against the tightest run rather than the raw residues: the first
residue of each slot, which every run takes from the same input, and the
largest difference of a slot referred to its input (each step's own error
over g^k, summed). The table below gives the run of this study on the
first-cut circuit (the op-amp before its redesign), schematic, with
ngspice's CPU seconds on a loaded 8-core machine. Each run holds 20 steps
in three slots.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt CPU s
     - tt first residue (mV)
     - tt input-referred (mV)
     - ss CPU s
     - ss first residue (mV)
     - ss input-referred (mV)
   * - gear 5e-5 (reference)
     - 1430
     - 0
     - 0
     - 1543
     - 0
     - 0
   * - gear 1e-4
     - 1274
     - 0.37
     - 0.42
     - 1334
     - 2.23
     - 2.23
   * - gear 3e-4
     - 939
     - 0.77
     - 0.91
     - 1023
     - 2.53
     - 2.59
   * - gear 1e-3
     - 692
     - 0.73
     - 1.01
     - 741
     - 1.83
     - 2.13
   * - trap 1e-3
     - 560
     - 4.81
     - 5.61
     - 583
     - 722
     - 745
   * - trap 3e-3 (first cut)
     - 399
     - 5.95
     - 5.95
     - 442
     - 0.43
     - 0.43

Trapezoidal integration read the first residues 4.8 to 5.9 mV away from the
reference at tt, and at ss trapezoidal integration at reltol 1e-3 took a
different decision chain altogether. Gear at reltol 1e-3 stays within
0.73 mV at tt at 1.7 times the cost of the first cut's setting, so it was
chosen.

3. What this comparison does not show
-------------------------------------

The two tightest runs (Gear at 5e-5 and 1e-4) disagree by 0.37 mV at tt and
by 2.2 mV at ss, where the difference sits on the residues that come from
the SHA. The reference is therefore not converged to 0.1 mV, and the 0.2 mV
budget for the chosen setting is not shown. The first-cut amplifiers settle
to only 95 to 98 % in a phase, so their held values depend on fine timing.
The study is to be run again on the redesigned amplifiers with a tighter
reference, and the item stays in signoff/pending until then.
