.. ===========================================================================
.. design_review.rst -- review findings, fixes and the runs that cover them
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification and the plan. The table below keeps each finding in
the project's terms, with its fix and the run that covers it. A second set of
cases, found later by reading the plan, follows in section 2, and the review
of the first cut and of the revised plan in section 3.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Ten decisions lose resolution when g is low: at g = 1.73 the ideal
       converter's DNL reaches 0.60 to 1.0 LSB and codes go missing.
     - high
     - Cs/Cf = 30/16 with Cr = 15 units, op-amp DC gain of at least 60 dB, so
       that g stays within 1.82 to 1.86.
     - Residue chain inside the dc and model benches at every corner,
       schematic, with the Cf units 1 % over the unit (doc/failures.rst
       3.17): g from 1.834 to 1.841 in fast mode and 1.835 to 1.848 in slow
       mode, within the window everywhere (.ci/run on a fresh clone). The
       first cut's block bench had given g1 = 1.782 in fast mode at tt. ``make
       gain-sweep`` on the model with g forced to 1.72, 1.76, 1.80, 1.82 and
       1.86: calibrated DNL 0.73, 0.70, 0.51, 0.47 and 0.45 LSB
       (doc/model.rst).
   * - R2
     - Engine controls race the phases that gate them, so a select can open
       or close while a capacitor still samples.
     - high
     - Each control passes a latch in the drivers that is transparent only in
       the opposite phase. P1 controls are registered on the falling edge of
       CLK and P2 controls on the rising edge (see C3).
     - Engine tests (make test): every control on its edge over 100 patterns.
       dc_fast measures every control at the drivers' latches (SHA, CAL and
       TRACK against P1, FORCE and FD0 against P2) and prints the worst
       distance of its edges from that phase's edges, which the project's
       row control_margin_fast holds above zero. ``signoff sim`` of dc_fast
       on the schematics: 0.614, 0.984 and 0.430 ns at tt_1p20V_27C,
       ss_1p08V_m40C and ff_1p32V_85C, with every edge outside its phase.
       ``make bridge-delay`` (dc_fast with every engine output 1 ns late) at
       tt_1p20V_27C gives the same eight codes as dc_fast at no delay (16,
       49, 81, 112, 143, 175, 207, 238) and a margin of 0.622 ns.
   * - R3
     - The residue budget left out the op-amp offset and the calibration
       conversion with d0 forced against the dither's sign.
     - high
     - Every op-amp autozeroes in its reset phase. Comparator threshold error
       at most 7.5 mV (3 sigma). Dither clipped at 2.5 sigma.
     - residue bench (scripts/residue_bench.tcl) with the forced-d0 conversion
       at -7.8 mV, .ci/run on a fresh clone with the Cf units 1 % over the
       unit (doc/failures.rst 3.17): at most 97.41 % at tt_1p20V_27C,
       97.04 % at ss_1p08V_m40C and 97.74 % at ff_1p32V_85C over ten
       mismatch samples each (met). The first cut had reached 249.3 % at
       ss.
   * - R4
     - Transmission gates have a dead band at mid-rail at ss, 1.08 V, -40 C,
       and an SHA input switch sized at 0.6 V varies tenfold over the input
       range.
     - high
     - Every mid-rail switch is bootstrapped (constant gate-source voltage).
       The reference and VCM switches are long-channel devices.
     - Switch bench (bench/switches.sp) at ss_1p08V_m40C, schematic: worst
       select 228 ohm, zero 422 ohm, Cr to VCM 1758 ohm, sampling time
       constant 169 ps (budget 300 ps). At the crossings (``make
       crossings``, doc/crossings.rst) the worst select switch is 172 ohm at
       ff, 1.08 V, 85 C and 145 ohm at tt with bcs passives.
   * - R5
     - Settling was budgeted at the op-amp output, not on the next stage's
       sampled charge.
     - high
     - Error on the next stage's sampled charge at most 2 %, with a switch
       time constant of at most 0.3 ns.
     - Residue amplifier block bench at tt_1p20V_27C, fast mode: error on the
       next stage's sampled charge 7.6 % at 10 % of range and 5.3 % at 90 %
       (missed, budget 2 %). The two differ, so the reference term does not
       settle like the input term (r2/g2 = 0.509 for RA2).
   * - R6
     - A 46 dB SHA op-amp gives a flip-around gain error of about 0.6 %, and
       1.2 to 1.6 LSB at code 239.
     - medium
     - SHA op-amp gain at least 60 dB, SHA gain error at most 0.3 %.
     - SHA block bench (bench/sha.sp) at tt_1p20V_27C: gain error 0.97 %
       (missed, budget 0.3 %). It shows as a 1 LSB compression at codes 16
       and 239 in dc_slow.
   * - R7
     - RA1 and RA2 are loaded and biased differently, and the jump from
       g1 - g2 was misplaced.
     - medium
     - One set of bias nets for both residue amplifiers, dummy select
       switches on RA2's input node, budget 0.4 % (3 sigma).
     - Residue amplifier block bench at tt_1p20V_27C without mismatch: split
       of 0.65 % in fast mode (missed, budget 0.4 %) and 0.44 % in slow mode.
       Residue chain with mismatch (``make mismatch-blocks``, 10 seeds at tt,
       fast mode): 3 sigma of g1 - g2 spans -0.20 to +0.29 % (met). ``make
       gain-sweep`` on the model with a
       0.4 % gain split at g = 1.84: INL 0.42 and 0.51 LSB, DNL 0.32 and
       0.50 LSB for either sign (doc/model.rst).
   * - R8
     - A mode change corrupts the other mode's q while the bias settles.
     - medium
     - SLOW is synchronised and applied at a 60-phase boundary, q updates
       stop for 4096 master cycles and DVALID stays low in that window. The
       mode at reset is taken without a window.
     - engine_bench by signoff sim: SLOW in both directions, with CLK
       changed 10 us later inside the window, holds DVALID low for 4109
       cycles, moves neither q (0.00000 %) and gives the right first code.
   * - R9
     - Whole-converter transients at three corners and two modes were
       estimated at 19 to 41 minutes of CI on 8 cores.
     - medium
     - Budget of 10 CPU minutes for one whole-converter transient, only the
       needed nodes saved.
     - dc_fast and dc_slow at tt_1p20V_27C: 1342 s and 1395 s of ngspice time
       for one whole-converter transient on a loaded machine (missed, budget
       600 s). The whole sign-off run took 54 minutes on 8 cores (missed, aim
       30 minutes). With one thread a deck and trtol 7 in the engine's decks,
       signoff sim of dc_fast at tt took 647 CPU seconds for the transient
       on a machine with few other runs, and 790 to 910 s in the .ci/run of
       a1b6ec9 with the machine full (missed, budget 600 s).

2. Cases from the second reading
--------------------------------

The cases below were found by reading the plan and the specification. Each
was run as the shortest simulation that would show it, where the part
exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - C1
     - The flip-around SHA stores the VCM to VCMI difference on Csh and
       drives its op-amp's inputs to 2 VCMI - VCM in hold, which starves the
       tail-less pair.
     - high
     - The SHA's CMFB target is VCMI while tracking and VCM in hold, so the
       op-amp inputs stay at VCMI.
     - sha_loop from the hold state with CMREF at VCM: phase margins 96.9 to
       102.6 degrees at tt_1p20V_27C. SHA bench output common mode 0.637 V
       in hold.
   * - C2
     - COMP2 decides just after the rising CLK edge on which the engine would
       capture it, so a routed clock tree could store the next decision.
     - high
     - COMP2 is captured on the falling edge of CLK and COMP1 on the rising
       edge, each half a cycle from its comparator's decision.
     - Engine tests (make test). engine_flow by signoff sim, with COMP1
       arriving 3 ns after the falling edge and COMP2 3 ns after the rising
       edge: setup slack 8.62 ns (slow) and hold slack 0.079 ns (fast).
   * - C3
     - The latches of P1 controls are still open when the engine changes
       those controls on the rising edge, so a control can act one cycle
       early or late depending on delay.
     - high
     - P1 controls are registered on the falling edge of CLK, so they pass
       their latch during P2 and always act in the next P1.
     - Engine tests (make test): P1 controls over 100 patterns, and
       dc_fast at tt_1p20V_27C converts the eight inputs in sequence.
   * - C4
     - A late comparator decision leaves Cr on the previous decision's
       reference, an error that calibration cannot see.
     - high
     - Cr stays on VCM until the comparator's raw output is valid, then goes
       to REFP or REFN.
     - Residue amplifier block bench at tt_1p20V_27C: Cr reaches its
       reference 0.15 ns before P2 rises. Not run at ff, where the comparator
       is slowest relative to the gap (0.53 ns gap, 0.31 ns decision).
   * - C5
     - INL and DNL rows would take offsets and the g1 - g2 split from block
       runs without mismatch.
     - medium
     - The model benches take their parameters from block runs with
       fixed-seed mismatch.
     - model_fast and model_slow are built, but still take their parameters
       from block runs without mismatch (pending, model_full).
   * - C6
     - After a speed change, wrong codes are output with DVALID while bias
       and clock do not match.
     - medium
     - DVALID is held low for the whole 4096-cycle window. CLK must change
       within it.
     - engine_bench by signoff sim: no DVALID in the window in either
       direction.

3. Review of the first cut and of the revised plan
--------------------------------------------------

The first cut was reviewed after its first sign-off run by reading its
netlists and benches and by short runs of its own decks, and the revised
plan was reviewed once more by reading and arithmetic. The table below
keeps each finding in the project's terms. Results are from the schematics,
by ``signoff sim`` of each bench at each corner on a clean clone of this
version, as the README's results section describes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R10
     - In fast mode the residue chain neither settles nor is free of memory.
       At tt g1 = 1.782 with a late time constant of 3 ns, a slewing start
       and a gain-boost doublet, and RA1 fed from RA2 falls 1.1 to 1.4 % off
       the line fitted to source-fed points.
     - high
     - Held-charge settling error at most 0.5 % and a fit residual, history
       included, of at most 0.15 % of range. The op-amp's pair carries
       twice the current and both gain boosters four times theirs, with
       short devices and output capacitors (doc/failures.rst 1.10).
     - ota_step by signoff sim: step error after one phase 0.17 % at tt,
       0.23 % at ss and 0.24 % at ff, fast mode, and 0.67 % at the crossing
       ff, 1.08 V, 85 C (missed, doc/crossings.rst). Residue chain fit
       residual (.ci/run on a fresh clone) in fast mode 0.06 and 0.09 % at
       tt, 0.18 and 0.05 % at ss (RA1 missed), 0.13 and 0.06 % at ff, and at
       most 0.13 % in slow mode. g from 1.834 to 1.848 in both modes.
   * - R11
     - The block bench measured g from a bottom-plate voltage at two levels
       with d = +1 and a 100 ohm source, so the model started from a g that
       the transistors do not have (agreement 3 LSB at tt).
     - high
     - g, r and the offset of each amplifier come from a straight-line fit
       of every residue held on the next Cs in a conversion of three inputs,
       fed from the SHA, the calibration input and the other amplifier
       (scripts/chain.tcl, inside dc_fast and dc_slow).
     - dc_fast and dc_slow at every corner print the fit (chain_g1,
       chain_g2, chain_r1_per_g1 and so on). At tt in fast mode g1 = 1.8602
       and g2 = 1.8601.
   * - R12
     - Block decks used Gear at reltol 1e-4 and the converter trapezoidal
       integration at 3e-3, which rang on the 60 ps phase edges.
     - high
     - One setting, Gear at reltol 1e-3 and trtol 7, from the
       configuration for every deck, chosen by a comparison of held
       residues against Gear at 5e-5 (doc/simulator_setting.rst). The decks
       that co-simulate the engine set xtrtol=7, because ngspice lowers
       trtol to 1 in a deck with XSPICE devices, which had left them
       tighter than the block and core decks (failures 3.20).
     - make setting-study on the redesigned schematic: the references
       (Gear at 5e-5 and 1e-4) agree within 0.016 mV at tt and 0.032 mV at
       ss. Gear at 1e-3 stays within 0.029 and 0.064 mV, and trapezoidal
       integration at 1e-3 within 0.155 mV at tt but 0.232 mV at ss, so
       Gear at 1e-3 is the cheapest setting within the 0.2 mV budget. On
       the first-cut schematic the references had disagreed by 0.37 and
       2.2 mV. A later run took Gear at 2e-3 (0.051 mV, 10 to 13 % less
       CPU) and 4e-3 (0.196 mV at tt), and with 4e-3 in the configuration
       the block decks stopped with "timestep too small", so Gear at 1e-3
       stays. Those runs had the converter decks at trtol 1. The latest
       study (three runs at a time at each corner, one thread each) put Gear at 1e-3
       with trtol 7 within 0.152 mV at tt and 0.088 mV at ss of the
       reference, for 44 to 49 % of the time of trtol 1, and a largest step
       of 2 ns instead of 0.5 ns 4.93 mV away at tt.
   * - R13
     - The converter started converting before its op-amps had started, and
       at ss the SHA held its first samples with its common mode at the
       rail (the 249 % residue).
     - high
     - CLK is held still for 0.5 us after the supply ramp and RST_N is
       released after it in every converter deck. The CMFB sense resistors
       are cut from 900 and 1100 um to 400 and 300 um of rhigh.
     - startup at every corner: common-mode error 2 us after the ramp at
       most 7.7 mV at full bias and 20.0 mV at quarter bias (met), but the
       time to a 10 mV window from a rail is up to 571 and 802 ns at ss and
       not reached at ff quarter bias (pending, startup_time). dc_fast at ss
       converts within 1 LSB after the 0.5 us hold.
   * - R14
     - An undecided comparator leaves Cr at VCM while the engine reads the
       latch's old state.
     - medium
     - The comparator bench clocks the StrongARM from the phase generator
       and prints its decision time against the gap at VCM, VCMI and VCMI
       less 40 mV.
     - Comparator bench by signoff sim: a 10 uV input decides 246 ps before
       the gap ends at tt, 77 ps at ss and 147 ps at ff at the lowest
       reachable common mode. VCMI falls under 0.45 V only at ff (0.438 V),
       where the comparator still decides in the gap.
   * - R15
     - The reference gain split between RA1 and RA2 has no budget, and the
       first cut's r/g of 0.5015 and 0.509 gives INL 1.34 LSB.
     - high
     - Budget of 0.3 % (3 sigma) on r1/g1 - r2/g2, printed by the residue
       chain.
     - Residue chain without mismatch: reference-gain split 0.04 % at tt,
       0.08 % at ss and 0.02 % at ff in fast mode, gain split at most
       0.11 %. With mismatch (``make mismatch-blocks``, 10 seeds at tt, fast
       mode) 3 sigma spans -0.33 to +0.22 % (missed) and the gain split
       -0.20 to +0.29 % (met). ``make
       gain-sweep`` on the model with a 0.3 % reference-gain split at
       g = 1.84: INL 0.49 and 0.58 LSB, DNL 0.36 and 0.48 LSB for either
       sign (doc/model.rst).
   * - R16
     - The common-mode phase margin rows inject at the op-amp outputs, so
       the CMFB loop stays closed and the figure is the outer loop through
       the capacitors.
     - high
     - The CMFB sense output and input are the op-amp's ports CMSENSE and
       CMIN, joined in the levels above, and ra_loop and sha_loop open the
       CMFB loop there. The loop's gain stays under unity at every
       frequency, because the pair's own common-mode feedback through the
       capacitors holds the output, so the decks print 180 degrees and the
       peak gain beside it.
     - ra_loop and sha_loop at every corner: pm_cm 180 degrees (no
       crossing, peak loop gain -11.1 to -29.3 dB), pm_dm 85.1 to 97.5
       degrees.
   * - R17
     - SHA gain error of 0.97 % against 0.3 %.
     - medium
     - Traced to the op-amp's settling in its reset phase (3.4 mV left on
       the inputs when they open, following the previous sample) and to the
       bench, which loaded the track phase with RA1 and alternated the
       sample's sign. The bench now separates the static gain from the
       memory.
     - SHA deck by signoff sim: gain error 0.20 % at tt and 0.11 % at ss,
       and in the sign-off run's dc_fast 0.29 % at ff, within 0.3 %. Since
       the deck runs slow mode at quarter bias (failures 9.4), the .ci/run
       of a1b6ec9 gives 0.20 / 0.25 % at tt, 0.12 / 0.15 % at ss and
       0.29 / 0.34 % at ff (fast / slow): slow mode at ff misses 0.3 %
       (pending, sha_gain_slow).
   * - R18
     - The measurement tests could not catch a wrong worst, a garbled
       waveform or bit level, or a shifted DVALID schedule, and the engine
       converged only from below with equal gains.
     - medium
     - Tests with unequal values in both orders, garbled inputs,
       measure::pair_strobes with shifted schedules, and convergence from
       above and below with a 0.4 % gain split and a 0.3 % reference-gain
       split.
     - make test: 235 passed, 0 failed.
   * - R19
     - One fast whole-converter run took 1000 to 1340 s and the residue
       bench ran the whole converter 30 times; sign-off took 54 minutes.
     - medium
     - Engine latency from 22 to 11 cycles, no lead sample, a residue bench
       on the analog core alone of 7 cycles after start-up, each bench's
       ngspice CPU seconds printed by CI.
     - In the .ci/run of 302b09a a whole-converter transient took 1850 to
       2160 s and a residue run 130 to 165 s of ngspice analysis on the
       loaded machine (missed, budgets 600 s and 120 s). In the .ci/run of
       a1b6ec9, by the CPU time of each ngspice process, a whole-converter
       transient took 790 to 910 s and a residue run about 140 s (missed).
   * - R20
     - SLOW_BIAS is low during reset even with SLOW high.
     - low
     - SLOW_BIAS follows the SLOW pin until the first cycle after reset.
     - make test: the reset_bias engine test.
   * - R21
     - The op-amp's PMOS source M5 is 18 mV into triode at full swing at ss.
     - low
     - Not changed in this version.
     - Not run.
   * - R22
     - IBIAS is fixed, so gm falls with temperature and a current sized at
       ss leaves 1.0 to 1.6 % settling error at ff, 85 C.
     - high
     - The op-amp was sized at ff (see R10).
     - ota_step at ff_1p32V_85C: 0.24 % in fast mode.
   * - R23
     - With only the three leaves listed, nothing checks the wiring between
       them in the drawn residue amplifier.
     - high
     - The assembly ra_core is listed too.
     - signoff/resamp.toml lists ota, ra_caps, ra_switches and ra_core,
       and all four are drawn (DRC clean, LVS match each), so the wiring
       between the leaves is checked against spice/ra_core.spice.
   * - R24
     - Once the converter takes the layout, the schematic phase margins are
       no longer shown.
     - medium
     - A make target runs ra_loop with signoff sim --schematic.
     - ``make ra-loop-schematic`` runs in CI beside the sign-off runs and
       prints 93.2, 94.7 and 94.8 degrees (full bias) at tt, ss and ff on
       the schematic, against 88.5, 88.7 and 88.3 degrees with the three
       leaves extracted (signoff run signoff/resamp.toml, SIGNOFF PASS on
       a fresh clone).
   * - R25
     - A smaller unit capacitor was gated on the gain split, but the
       reference-gain split binds first.
     - medium
     - Size the unit capacitor against the reference-gain split.
     - ``make mismatch-blocks``, residue chain in fast mode over 10 fixed
       seeds at tt, schematic: 3 sigma about the mean spans -0.20 to
       +0.29 % for the gain split (met, 0.4 %) and -0.33 to +0.22 % for the
       reference-gain split (missed, 0.3 %, pending mismatch_budgets).
   * - R26
     - The CPU budget is already spent at about 13 s a fast cycle.
     - medium
     - Each bench in cycles, CLK held still through start-up, the residue
       bench shortened.
     - The dc and model benches of one mode share their block runs at each
       corner (build/blocks), and CI starts the engine flow beside the
       tests. The residue bench runs the analog core alone with the
       engine's controls replayed (150 to 160 s a run instead of 500 to
       750 s), and the engine flow takes 19 instead of 41 CPU minutes. One
       .ci/run on a fresh clone of 302b09a took 71 minutes and about 502
       CPU minutes (306509a: 106 and 714). Every deck now runs one ngspice
       thread and the engine's decks trtol 7 (failures 3.19 and 3.20), the
       comparator deck runs once a corner for both modes, and each run's
       CPU time is read from its process: the .ci/run of a1b6ec9 took 43
       minutes and about 311 CPU minutes, 238 of them in the ngspice runs
       of the converter's command benches, still
       over the 200-minute total (pending, ci_time).
   * - R27
     - sha_loop's operating point converged only through the transient
       fallback.
     - medium
     - A level-shifted choke gives the hold configuration's op-amp inputs a
       DC path.
     - sha_loop at every corner: the operating point converges by gmin
       stepping, without the transient fallback (log at tt read), and
       pm_sha_dm is 85.1 to 97.5 degrees.
   * - R28
     - The first-cut engine synthesised to 7,785 cells.
     - medium
     - The ten weights q^i are kept in registers and refreshed by one
       multiplier, and the decisions are summed once d9 is read.
     - engine_flow by signoff sim: 5,714 cells after synthesis and 6,204
       routed, and a flow of 41 CPU minutes on one thread (missed, pending
       as engine_cells).
   * - R53
     - With the three drawn leaves extracted, the whole converter fails
       dc_fast and dc_slow.
     - high
     - Not made yet (pending, layout_ra1).
     - A whole-converter deck with the leaves extracted, outside the
       sign-off benches: fails at tt and ff in both modes.
