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
over g^k, summed). The reference is Gear at reltol 5e-5, which counts as
converged where Gear at 1e-4 agrees with it within 0.1 mV. A candidate is
within budget where it stays within 0.2 mV of the reference.

The table below gives one run of the study on the redesigned circuit
(schematic), by ``signoff sim bench/studies.toml setting_study`` at each
corner, with ngspice's CPU seconds on an 8-core machine that was also
running other simulations. Each run holds 20 steps in three slots.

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
     - 1342
     - 0
     - 0
     - 2208
     - 0
     - 0
   * - gear 1e-4
     - 1133
     - 0.008
     - 0.016
     - 1892
     - 0.013
     - 0.032
   * - gear 3e-4
     - 847
     - 0.014
     - 0.028
     - 1043
     - 0.025
     - 0.058
   * - gear 1e-3
     - 581
     - 0.025
     - 0.029
     - 815
     - 0.035
     - 0.064
   * - trap 1e-3
     - 424
     - 0.057
     - 0.155
     - 603
     - 0.076
     - 0.232
   * - trap 3e-3
     - 288
     - 0.089
     - 0.230
     - 380
     - 0.081
     - 0.252

The two tightest runs agree within 0.016 mV at tt and 0.032 mV at ss, so
the reference is converged. Gear at reltol 1e-3 stays within 0.029 mV at
tt and 0.064 mV at ss. Trapezoidal integration at reltol 1e-3 stays within
budget at tt (0.155 mV) and exceeds it at ss (0.232 mV), and at 3e-3 it
exceeds it at both corners. Gear at reltol 1e-3 is therefore the cheapest
setting within 0.2 mV at both corners, and it stays in use.

3. First-cut comparison
-----------------------

On the first-cut circuit, whose amplifiers settled to only 95 to 98 % in a
phase, the same study found the two tightest runs 0.37 mV apart at tt and
2.2 mV at ss, so no setting could be judged then. Trapezoidal integration
read the first residues 4.8 to 5.9 mV away from the reference at tt, and at
ss at reltol 1e-3 it took a different decision chain altogether.
