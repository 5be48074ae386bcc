.. ===========================================================================
.. simulator_setting.rst -- choice of the converter's simulator setting
.. ===========================================================================

Simulator setting
=================

1. Setting in use
-----------------

Every deck that feeds or judges the converter runs with Gear integration at
reltol 1e-3 and ngspice's default truncation tolerance, trtol 7
(``method=gear reltol=1e-3 trtol=7``). The setting is given once, in the
``[spice]`` options of signoff/amendgain_adc.toml, and reaches each deck
through the kit header. No bench deck carries a setting of its own.

ngspice lowers trtol to 1 in any deck that holds an XSPICE device, unless
the control variable xtrtol is set. The whole-converter and residue-chain
decks co-simulate the engine through XSPICE bridges, so they set xtrtol=7
and run the same setting as the block decks and the analog core deck. Until
then they had run at trtol 1, with about twice the time points of the
other decks ("Design failures", 3.20).

Every deck also runs one ngspice thread (``set num_threads=1``): ngspice
takes two when told nothing, whatever OMP_NUM_THREADS says, and the
benches run several decks side by side.

2. Comparison
-------------

The study ``make setting-study`` runs 300 ns of the fast-mode converter from
its first track phase, after the start-up hold, with each candidate setting,
and compares the residues that each stage holds at the fall of the early
phase. The chain multiplies an error by g at every step, so two figures are
compared against the tightest run rather than the raw residues: the first
residue of each slot, which every run takes from the same input, and the
largest difference of a slot referred to its input (each step's own error
over g^k, summed). The reference is Gear at reltol 5e-5 and trtol 1, which
counts as converged where Gear at 1e-4 and trtol 1 agrees with it within
0.1 mV. A candidate is within budget where it stays within 0.2 mV of the
reference.

The first table gives the latest run of the study (schematic), by ``signoff
sim bench/studies.toml setting_study`` at each corner, three runs at a time
at each corner, one thread each, with other simulations on the 8-core
machine. CPU seconds are ngspice's own analysis time, which this ngspice
measures in elapsed time. A further candidate with the largest time step
raised from a fiftieth to a twelfth and a half of a period (2 ns) ran in
the first attempt of this study: at tt it read the first residues 2.40 mV
and the input-referred slot 4.93 mV away from the reference, for 14 % less
time than Gear 1e-3 at trtol 7, and at ss it stopped with "timestep too
small" in the supply ramp. The largest step stays at a fiftieth of a
period.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt CPU s
     - tt first residue (mV)
     - tt input-referred (mV)
     - ss CPU s
     - ss first residue (mV)
     - ss input-referred (mV)
   * - gear 5e-5, trtol 1 (reference)
     - 942
     - 0
     - 0
     - 979
     - 0
     - 0
   * - gear 1e-4, trtol 1
     - 805
     - 0.008
     - 0.016
     - 783
     - 0.013
     - 0.032
   * - gear 1e-3, trtol 1
     - 457
     - 0.025
     - 0.029
     - 415
     - 0.035
     - 0.064
   * - gear 1e-3, trtol 7 (in use)
     - 203
     - 0.104
     - 0.152
     - 202
     - 0.088
     - 0.088

The two tightest runs agree within 0.016 mV at tt and 0.032 mV at ss, so
the reference is converged. Gear at 1e-3 with trtol 7 stays within 0.152 mV
at tt and 0.088 mV at ss, inside the 0.2 mV budget, for 44 to 49 % of the
time of trtol 1. It is the setting that the block and core decks already
ran, so every deck now runs one setting.

3. Earlier runs
---------------

The runs below come from earlier runs of the study, whose converter decks
ran at trtol 1 because of the XSPICE rule above, which was not known then,
and with two ngspice threads. Their CPU seconds were measured on the loaded
8-core machine.

The first of them held 20 steps in three slots at each corner. Gear at 2e-3
and 4e-3 were the candidates looser than the setting then in use.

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
     - 2375
     - 0
     - 0
     - 2593
     - 0
     - 0
   * - gear 1e-4
     - 2013
     - 0.008
     - 0.016
     - 2013
     - 0.013
     - 0.032
   * - gear 1e-3
     - 1047
     - 0.025
     - 0.029
     - 961
     - 0.035
     - 0.064
   * - gear 2e-3
     - 946
     - 0.044
     - 0.051
     - 834
     - 0.050
     - 0.050
   * - gear 4e-3
     - 689
     - 0.072
     - 0.196
     - 518
     - 0.057
     - 0.057

The two tightest runs agree within 0.016 mV at tt and 0.032 mV at ss, so
the reference is converged. Gear at 1e-3 stays within 0.029 mV at tt and
0.064 mV at ss. Gear at 2e-3 stays within 0.051 mV for 10 to 13 % less CPU
time. Gear at 4e-3 takes a third to a half less, but it reaches 0.196 mV at
tt, at the edge of the budget, and it does not hold in the other decks of
the converter. With it in the configuration, ``signoff sim`` of the dc and
model benches at the three corners stopped with "timestep too small" in the
StrongARM deck at tt in slow mode (node clka), in the SHA deck at ss (node
vcm) and in the residue chain during the supply ramp at ss in slow mode,
where Gear at 1e-3 runs through. Gear at 1e-3 therefore stays, and the
gain of 2e-3 is too small to be worth a setting that was not run through
every deck.

An earlier run of the study, on the same circuit before the engine and the
model were last changed, also took Gear at 3e-4 and trapezoidal
integration. The second table gives those rows, against the reference of
that run.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt CPU s
     - tt first residue (mV)
     - tt input-referred (mV)
     - ss CPU s
     - ss first residue (mV)
     - ss input-referred (mV)
   * - gear 3e-4
     - 847
     - 0.014
     - 0.028
     - 1043
     - 0.025
     - 0.058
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

Trapezoidal integration at reltol 1e-3 exceeds the budget at ss (0.232 mV),
and at 3e-3 it exceeds it at both corners.

4. First-cut comparison
-----------------------

On the first-cut circuit, whose amplifiers settled to only 95 to 98 % in a
phase, the same study found the two tightest runs 0.37 mV apart at tt and
2.2 mV at ss, so no setting could be judged then. Trapezoidal integration
read the first residues 4.8 to 5.9 mV away from the reference at tt, and at
ss at reltol 1e-3 it took a different decision chain altogether.
