.. ===========================================================================
.. failures.rst -- design failures met, with cause and fix
.. ===========================================================================

Design failures
===============

Each entry names the block, what failed, the cause and the fix. Figures are
from schematic simulations with ``signoff sim`` at the corner named.

1. Op-amp and bias
------------------

1.1 VCMI below its window at quarter bias
   The replica voltage fell to about 0.32 V at ff_1p32V_85C in slow mode,
   under the 0.39 V floor. A tail-less pair of fixed width at a quarter of
   its current runs at a lower current density. Three quarters of the pair,
   the CMFB devices and the replica are now switched off by FULL in slow
   mode, so the density and VCMI stay the same in both modes.

1.2 Output common-mode error of 67 mV
   The replica used 1.25 um fingers against the pair's 2.5 um, so it set
   VCMI for another current. The replica now uses the pair's finger width.

1.3 VCMI of 0.55 V at tt
   Narrow 1.25 um fingers at L = 0.13 um raised the threshold. The pair now
   uses 2.5 um fingers at L = 0.15 um.

1.4 DC gain of 37 to 43 dB against the 60 dB budget
   sg13_lv NMOS devices reach a gm/gds of only 10 to 18 at 0.2 to 0.3 V
   drain-source, even at L = 1 um, and the pair's length is held near
   0.15 um to keep VCMI in its window. The gain also dropped by 19 % (tt) to
   50 % (ff) at 0.19 V swing a side, where the NMOS stack left saturation.
   Both cascodes are now gain-boosted by folded-cascode auxiliary amplifiers
   (PMOS input for the NMOS cascode, NMOS input for the PMOS cascode), which
   hold the pair's drain at VRN and the load's drain at VRP from the bias
   cell. The DC gain is now 64.6 to 75.2 dB with at most 9.5 % drop.

1.5 Output common-mode error of 43 mV and 28 mV after gain boosting
   The replica's cascodes were not boosted, so its drains sat at other
   voltages than the op-amp's. The replica cascodes are now boosted to VRN
   and VRP as well.

1.6 Quarter-bias common-mode error of 27 mV
   The VRN divider hung on VCMI and drew 1 uA from the replica. It now has
   its own diode.

1.7 Quarter-bias gain of 54 to 59 dB
   The CMFB sense resistor set the gain at quarter bias. The sense resistor
   is now 2000 um of rhigh, of which 1100 um is shorted at full bias.

1.8 Gain drop of 30 % (ss) and 34 % (ff) after boosting
   The PMOS cascode (ss) and the NMOS cascode and the booster's fold sinks
   (ff) left saturation at the swing ends. VRP moved to 0.13 V under VDDA,
   VRN tracks 0.3 of the pair's gate voltage, and the cascodes were widened.

1.9 Loop crossing of 47 MHz and step error over 2 % at ss and ff
   The lower pair drain voltage, wider cascodes and the boosters' dynamics
   lowered the amplifying loop's crossing from 66 to 47 MHz at tt. The step
   error after 11 ns is 2.25 % at ss and 2.72 % at ff against 2 %.
   Closed by 1.10.

1.10 Fast-mode settling of 95 to 98 %
   The slow tail and the overshoot came from the gain boosters rather than
   the main loop, and more pair current alone overshot by about 2 %. The
   pair now carries twice the current (about 0.77 mA an op-amp at tt, full
   bias), the cascodes are 1.5 times as wide, and both boosters run at four
   times their current with short devices and a 6 um by 6 um cap_cmim on
   each output, which stopped their ringing at ss. The CMFB sense is 400
   and 300 um of rhigh, whose distributed capacitance had set the start-up.
   ``signoff sim`` of ota_step gives a step error after one phase of 0.17 %
   at tt, 0.23 % at ss and 0.24 % at ff in fast mode, against 1.5 % before.
   Still missed on this op-amp: the gain drop at 0.19 V swing a side (13.4 %
   at ss, 21.7 % at ff, budget 10 %), the start-up to a 10 mV window (up
   to 0.80 us at ss, budget 0.5 us) and g in slow mode up to 1.870 (budget
   1.82 to 1.86), which needs about 0.5 % more Cf.

2. Comparator, switches and phases
----------------------------------

2.1 Comparator hysteresis of 2 to 4 mV
   The NAND latch loaded the StrongARM nodes differently for each stored
   state. The NANDs are now driven through inverters.

2.2 Comparator threshold spread of 9.6 mV (3 sigma)
   A 2u/1u latch was too small. The latch is now 6u/0.2u NMOS and 3u/0.2u
   PMOS, for 5.4 mV over 8 seeds at tt.

2.3 Comparator too slow at ss
   The input pair had too little overdrive at VCMI. It is now 24u/0.5u,
   because the longer device has the lower threshold in this kit.

2.4 Switches dead at mid-rail at ss, 1.08 V, -40 C
   A 0.13 um NMOS measured 3.5 Mohm um at 0.6 V. Every mid-rail signal
   switch is now bootstrapped, the VCM switches use long channels and the
   reference switches use one polarity each.

2.5 Early fall of 371 ps and non-overlap of 531 ps
   Unequal paths in the phase generator. Its OR and buffer paths are now
   equal and one delay cell sets the early fall, for 290 ps and 443 ps.

2.6 Operating point of the residue amplifier and SHA benches failed
   Floating op-amp inputs, bootstrap wells and a comparator that evaluated
   a shorted input. The benches set initial conditions and a 1 Tohm shunt.

3. Whole converter
------------------

3.1 Operating point of the whole converter failed
   Gmin and source stepping both failed. The converter runs start from zero
   (uic) with the supplies ramping over 10 ns.

3.2 Whole-converter run took over 40 CPU minutes
   The deck had a .tran card and a tran command in its control block, so
   batch mode ran the converter twice, and the second run found the
   co-simulation already spent and waited for it. The analysis now starts
   from the control block alone, with trapezoidal integration at reltol
   3e-3.

3.3 A figure named error10_fast_pct stopped a run
   The log screening took any line starting with "error" for an ngspice
   error. It now needs "Error:" or "Error on line", and a test covers it.

3.4 Slow-mode runs would start with a 4096-cycle hold
   The engine left reset in fast mode and saw SLOW as a mode change. The
   engine now takes the SLOW level at its first cycle out of reset, with no
   hold window.

3.5 g2 of -0.54 from the residue amplifier deck inside dc_fast
   The block decks were run with the converter's trapezoidal setting. The
   deck then sampled its input about 5 % low and RA2 decided d = -1 on a
   +34 mV input, and at ss and ff the decks stopped with too small a
   timestep. The block decks now keep their own Gear setting at reltol
   1e-4. Only the whole-converter decks use trapezoidal integration.

3.6 Codes 112 and 143 off by 2 LSB in fast mode at tt
   The whole converter gives 114 and 141 for the centres of codes 112 and
   143 in fast mode at tt_1p20V_27C, and the row allows 1.5 LSB. The first
   attempt took q from a model with each reference gain at g/2. The block
   bench shows r/g = 0.5015 for RA1 and 0.509 for RA2 in fast mode, so the
   second attempt gave the model the measured reference gains (q moved
   from 0.5604 to 0.5651). Codes 112 and 143 did not move, so the error is
   in the transistors' own conversion and not in q. Slow mode at the same
   corner is within 1 LSB, which points at fast-mode settling.
   See 3.9, 3.10 and 3.13 for the attempts that followed.

3.7 Fast mode at ss_1p08V_m40C
   The residue amplifier reaches g1 = 1.53 in fast mode at ss, because its
   input sampling and its amplifying loop both settle too slowly there
   (RA1's input is sampled 7.5 % short of the source). With ten decisions at
   g = 1.53 the codes miss by up to 10 LSB.

3.8 Residue peak up to 245 % at ss_1p08V_m40C
   With fixed-seed mismatch at ss, eight of the ten samples put a residue
   beyond the next stage's range (up to 249.3 %), while tt stays at or under
   96.4 % and ff at or under 94.9 % over their ten samples. Fast mode does not
   settle at ss (see 3.7), and the cause of the largest peaks was not traced
   in this run.

3.9 Block bench gain that the converter does not have
   The residue amplifier deck read g from the bottom-plate voltage at two
   fixed levels with d = +1, fed from a 100 ohm source. It gave g1 = 1.782
   at tt in fast mode, while a straight-line fit of every residue held in
   the converter's own chain gives 1.8117 on the same circuit, because the
   amplifiers' settling loss depends on the input and on the residue before
   it. The model's q then did not match the transistors (agreement 3 LSB).
   The model now takes g, r and the offset of each amplifier from the
   residue chain (scripts/chain.tcl), run in the converter deck itself.
   ``signoff sim`` of dc_fast at tt_1p20V_27C on the first-cut schematic with
   this bench, the start-up hold of 3.11 and trapezoidal integration gave
   codes 17, 49, 81, 111, 143, 175, 206 and 238: error 1 LSB and agreement
   1 LSB. This was the third recorded attempt at dc_fast_typical, but it
   stood on the trapezoidal setting of 3.10.

3.10 Trapezoidal integration misread the held residues
   At reltol 3e-3 the trapezoidal method stepped across the 60 ps phase
   edges and rang. Against Gear at reltol 5e-5 it read the first residue of
   each slot 5.9 mV off at tt, and at reltol 1e-3 4.8 mV off, where Gear at
   reltol 1e-3 stays within 0.73 mV. Every deck now takes Gear at reltol
   1e-3 from the configuration (doc/simulator_setting.rst).

3.11 Conversions started before the op-amps
   The converter's clock ran from the supply ramp, so at ss the SHA tracked
   its first sample with its output common mode at the rail. Every converter
   deck now holds CLK still for the 0.5 us analog start-up after the ramp
   and releases RST_N after it, which the datasheet states as a requirement
   on the chip.

3.12 Residue bench too long for 30 runs
   The residue bench ran six samples of the whole converter, about 36
   master cycles, 30 times. It now runs the calibration slot with d0 forced
   against the largest dither and two samples at the comparators'
   thresholds, 15 master cycles after the first track phase.

   Those 30 runs still took 500 to 750 s of analysis each in CI, about
   300 CPU minutes, because every one carried the engine's reset and queue
   ahead of the slots that matter. The bench now runs the analog core
   alone, with the engine's five controls replayed from a schedule that
   holds only the calibration slot and the two threshold samples, seven
   master cycles after the start-up hold. At tt_1p20V_27C (two mismatch
   samples) and ff_1p32V_85C (eight) it gives the peaks of the whole
   converter within 0.11 %, in 131 to 293 s of analysis on a loaded
   machine.

3.13 Codes 16 and 239 off by 2 LSB with the first-cut op-amp under Gear
   With Gear at reltol 1e-3 (3.10) and the residue chain of 3.9, the
   first-cut circuit gave codes 16, 49, 80, 112, 144, 174, 206 and 237 at
   tt_1p20V_27C (error 2 LSB, agreement 2 LSB, g1 = 1.824, g2 = 1.818) and
   17, 49, 81, 112, 143, 174, 206 and 237 at ss_1p08V_m40C (error 2 LSB,
   agreement 0 LSB, g1 = 1.799, g2 = 1.788), by ``signoff sim`` of dc_fast.
   The residue chain's fit left 0.57 to 0.69 % of range, four times the
   0.15 % budget, so no single g describes these amplifiers. This was the
   fourth recorded attempt at dc_fast_typical. The op-amp was then
   redesigned for settling (1.10).

3.14 SHA gain error of 0.97 % was the op-amp's reset settling
   The SHA bench loaded the track phase with RA1's Cs, which the converter
   never does, and alternated the sample's sign, so the previous sample's
   memory read as gain. On the first-cut op-amp the op-amp inputs still
   carried 3.4 mV (0.95 % of a 0.36 V input) when the reset opened, following
   the previous held output, and the gain boosters were still moving. With
   the bench corrected the first-cut op-amp gave -0.32 % at tt, and with the
   redesigned op-amp of 1.10 ``signoff sim`` of the SHA deck gives 0.20 % at
   tt_1p20V_27C and 0.11 % at ss_1p08V_m40C, within the 0.3 % budget.

3.15 Fast mode and the residue peak at ss, closed
   With the start-up hold (3.11), the residue chain (3.9), Gear at reltol
   1e-3 and the op-amp of 1.10, ``signoff sim`` of dc_fast at
   ss_1p08V_m40C gives codes 16, 48, 80, 112, 143, 175, 207 and 238 (error
   1 LSB, agreement 0 LSB) with g1 = 1.8587, and the nominal residue run
   there peaks at 96.83 %. This closes 3.7 and 3.8 on the nominal circuit.
   With mismatch the residue row was missed until 3.17.

3.16 Whole-converter benches stopped by their time limit
   In one sign-off run the six dc benches, each a residue chain and then a
   whole-converter transient at Gear reltol 1e-3 (about 50 CPU minutes),
   shared the machine with 24 extra residue runs and hit their 60-minute
   limit, and those residue runs hit their own 40-minute limit. The dc
   benches now have 90 minutes. On an unloaded 8-core machine a dc bench
   takes about 55 minutes and a residue run about 10.

3.17 Residue peak of 98.4 to 98.8 % with mismatch, closed
   With the held residue read on ngspice's own time points, the residue
   bench's first 8 mismatch samples peaked at up to 98.38 % at tt_1p20V_27C
   and 98.76 % at ff_1p32V_85C, against 98 % (``signoff sim`` of residue
   with ``--samples 10``). The peak is always RA1's first residue of the
   calibration slot, with d0 forced against the largest clipped dither
   (-7.8 mV), r Vref + g 7.8 mV in size, which spread from 380 to 395 mV
   over the samples. g sat near 1.86, at the top of its window, because the
   op-amp's finite gain takes only 0.4 to 1.2 % off Cs/Cf = 1.875. The Cf
   units are now 3.82 um square, 1 % over the unit, which takes g and r
   down by 1 % together and leaves r/g = Cr/Cs at 0.5. In one ``.ci/run``
   on a fresh clone g lies between 1.834 and 1.848 at every corner and in
   both modes, and the residue row is met in all 30 samples: at most
   97.41 % at tt, 97.04 % at ss and 97.74 % at ff. Second attempt.

3.18 Gear at reltol 4e-3 stopped in the block decks
   The setting study put Gear at reltol 4e-3 within the 0.2 mV budget
   (0.196 mV at tt, 0.057 mV at ss) for a third to a half less CPU time.
   With it in the configuration, the dc and model benches stopped with
   "timestep too small" in the StrongARM deck (tt, slow mode), the SHA
   deck (ss) and the residue chain's supply ramp (ss, slow mode). Gear at
   reltol 1e-3 stays, which runs through every deck.

3.19 Every ngspice run took two threads
   ngspice sets its own thread count (num_threads, 2 when not set) and
   ignores OMP_NUM_THREADS, so every deck ran two threads while the benches
   already ran several decks side by side. Eight copies of the residue
   deck at once on the 8-core machine took 259 CPU seconds each with two
   threads and 147 s with one, and ended sooner (208 s against 151 s of
   wall time). Every deck now sets num_threads=1 in its control block.

3.20 The decks with the engine ran at trtol 1
   ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE
   device, unless the variable xtrtol is set. The whole-converter and
   residue-chain decks, which co-simulate the engine through XSPICE
   bridges, therefore took their time steps under a seven times tighter
   truncation tolerance than the block and core decks, and about twice
   their time points: the analog core deck with one XSPICE bridge added
   on CLK alone went from 3,051 to 5,570 time points. A 14-cycle stretch of
   the chain deck at tt took 34,325 iterations and 425 CPU seconds, and
   19,126 iterations and 210 s with xtrtol=7. The decks with the engine now
   set xtrtol=7, so that every deck runs the one setting, and the setting
   study compares both against the converged reference ("Simulator
   setting", section 2).

3.21 Slow-mode chain at ss stopped in the supply ramp
   With trtol 7 in the decks that co-simulate the engine, the residue
   chain of dc_slow at ss_1p08V_m40C stopped 5.7 ns into the 10 ns supply
   ramp with "timestep too small" (timestep 2.5e-21 s), under the 2 ns
   largest step of slow mode. At trtol 1 the same deck had run through, and
   Gear at reltol 4e-3 had stopped at the same place (3.18). The supply ramp
   of the converter and core decks is now drawn in ten straight pieces,
   whose corners hold the step short while the devices turn on; the same
   chain deck then ran past 1.1 us, where one straight ramp had stopped.

4. Model
--------

4.1 Gain sweep stopped on the uncalibrated ramp at g = 1.72
   The first ``make gain-sweep`` stopped at its first case because the ramp
   with q held at 16/30 never reached code 0. The ramp ran from -0.42 V to
   +0.42 V, and with q 8 % under 1/g the uncalibrated transfer is
   compressed, so it spanned only codes 3 to 253. The histogram then has no
   open end bin and the measurement refuses it. The ramp now runs from
   -0.45 V to +0.45 V, 14 LSB past each end, which the model allows because
   it does not clip.

5. Residue amplifier layout
---------------------------

Figures in this section come from Magic's extraction of ``ra_caps`` by
``signoff extract signoff/resamp.toml ra_caps`` and from ``signoff run
signoff/resamp.toml``.

5.1 240 fF between the bottom-plate nets of the first capacitor array
   The first array took every plate, top and bottom, down to nine Metal3
   tracks under each row, 0.21 um apart over the whole 98 um width. The
   extraction gave 240 fF from BRP to BRN and from BRN to OUTP, ten units'
   worth, and put both summing nodes on long tracks beside other nets. The
   top plates now reach TopMetal1 lines between the rows, XP and XN in
   turn, and only the bottom plates use Metal3, on seven tracks 0.4 um
   apart under their own row's plates, which shield them from the lines.
   The largest coupling between bottom-plate nets is now 91 fF (BRN to BSN,
   on neighbouring tracks), and each summing node has 17 fF to its Cs net,
   8 fF to its Cr net and 8 fF to its Cf net, close to the units' 30:15:16.
   Each summing node still carries 56 fF to VSS and 52 fF to the other one,
   against the 8 fF that the schematic estimates.

   The ring columns' dummies were later joined by a Metal4 strap down each
   column, so the inner rows' VSS tracks stop at their last dummy, and the
   tracks were narrowed from 0.3 to 0.2 um, which leaves 0.5 um between
   them. This took the wiring on OUTP from 187 to 150 fF, on OUTN from 200
   to 160 fF and between BRN and BSN from 91 to 74 fF.

5.2 BSP shorted to BRP after the array was redrawn
   LVS reported BSP shorted to BRP and BSN to BRN after the track pitch was
   changed. Magic's load command had read the previous ra_caps.mag from the
   build folder, and the new tracks were painted over the old ones. Every
   layout script now deletes its cell's .mag and .gds before it loads the
   cell.

5.3 LVS refused the ideal wire-load capacitors
   The xschem netlist of ra_caps holds cparasitic elements, the estimated
   wire loads of the schematic benches, which signoff's LVS rejects as
   ideal. LVS now compares the layout with build/lvs/ra_caps.spice, the same
   netlist without them, because the extracted layout carries its own
   wiring capacitance.

5.4 Loop crossing 29 to 41 % lower with the drawn array (open)
   With ra_caps extracted and the op-amp and switches from their
   schematics, ra_loop crosses unity in the amplifying phase at full bias
   at 71, 73 and 82 MHz at tt_1p20V_27C, ss_1p08V_m40C and ff_1p32V_85C,
   against 100, 102 and 139 MHz with the schematic array, and at about
   21 MHz against 31 MHz at quarter bias (``signoff run
   signoff/resamp.toml`` and ``make ra-loop-schematic``). The margins stay
   between 86 and 91 degrees. Each output carries 150 to 160 fF of wiring,
   mostly from the Cf bottom-plate tracks beside the VSS and Cr tracks, and
   each summing node 155 fF, which lowers the feedback factor. The
   converter has not been run with the drawn array, so its settling error
   is not known yet. Shorter or wider-spaced output tracks, and schematic
   wire loads raised to the extracted figures, are the next steps. With the
   op-amp and the switches drawn too, the full-bias crossing is 63, 65 and
   70 MHz at tt, ss and ff, and the margins 88.3 to 88.7 degrees (5.5).

5.5 ra_loop without an operating point on the drawn op-amp, closed
   With the op-amp, the array and the switches all extracted, ra_loop at
   tt_1p20V_27C reported a singular matrix at two inner nodes of the op-amp's
   common-mode sense chains, which the layout draws as 28 rhigh segments in
   series, and reached its operating point only by gmin stepping. The bench
   voids any run with a singular matrix, so the rows gave no value. A 1 Tohm
   shunt from every node (``.option rshunt=1e12`` in bench/ra_loop.sp)
   removes the singular matrix, and leaves the schematic margins at ss
   unchanged (94.25 and 91.82 degrees). At ss_1p08V_m40C gmin and source
   stepping still failed on the deck's 16 instances, while the four
   instances of one configuration converge alone. scripts/ra_loop_bench.tcl
   now runs each configuration as a deck of its own and combines the
   margins, which gives the same figures at tt and ff as the whole deck
   (88.5 and 84.6 degrees at tt) and 88.7 and 88.8 degrees at ss.

6. Calibration engine
---------------------

6.1 Engine flow of 6,561 cells and 2,206 route violations
   The first flow set-up kept the platform's delay-driven ABC mapping and
   45 % core utilisation. At the 25 ns clock the setup slack after global
   routing was 8.5 ns, yet ABC added about 880 buffers, and the first pass
   of the detailed router left 2,206 violations, mostly Metal2 shorts and
   spacing at the cells' pins. Routing had not finished after 30 minutes
   on 2 threads. The flow now maps for area (ABC_AREA) at 35 %
   utilisation, which gives 5,714 cells after synthesis, 1,477 violations
   after the first pass and none after the fourth.

6.2 Flow measurement stopped without 6_final.sdc
   The flow's final report step writes 6_final.odb but not 6_final.sdc,
   which is a separate make target, so the first measurement found no
   constraints. The flow script now asks make for both.

6.3 Engine of 4,780 cells against the 2,500 aim (open)
   Keeping the weights q^i in registers removed the Horner multipliers,
   but the engine synthesised to 5,714 cells (6,204 after placement
   buffers and hold repair) and its flow took about 41 CPU minutes. A
   plain Yosys synthesis with parts removed put about 1,400 cells in the
   16 by 16 bit weight multiplier, 600 in the nine-term sum of the
   reconstruction and 670 in the LMS update, beside 332 registers. The
   engine now sums the decisions as they arrive, two terms a cycle, and
   sums X+ - X- of a pair directly in the slot that closes it, which
   leaves 4,780 cells (5,334 routed) and a flow of 32 CPU minutes. The
   multiplier stays: a slower one misses the first codes after G_LOAD
   (6.4).

6.4 Serial weight multiplier missed the first code after G_LOAD
   A 16 by 3 bit multiplier that forms a weight in six cycles brought the
   engine to 3,684 cells (4,335 routed). Only the slot that closes a pair
   needs the weights of one q, 59 cycles after q moves, and the weights
   were ready after 50, so q followed the same values as before on every
   cycle of the convergence runs. But in the latency test the first
   checked sample is summed 14 cycles after G_LOAD sets q, while weight[9]
   took the new q only after 50: it summed with old and new weights mixed
   and gave code 4 for code 3's centre, and engine_bench failed
   dvalid_code. A 16 by 6 bit multiplier of three cycles a weight fails the
   same way, since weight[9] would follow after 25 cycles. The eight
   weights form a chain of products, so they follow a preset within about
   14 cycles only with about one product a cycle. The variant's flow still
   took 34 CPU minutes, 27 of them in the detailed router, so fewer cells
   alone do not make the flow short.

6.5 Platform tracks made pin access slower
   The flow took 32 CPU minutes, 24 of them in the detailed router and
   3.5 in the global router, and each of the three pin-access steps took
   about 3 minutes. A run with the platform's own tracks and global
   routing file was stopped after 7 minutes in the first pin access, for
   the same 72 cell patterns, because the platform's Metal1 and Metal2
   pitches (0.48 and 0.42) do not follow the rows and sites. The flow
   keeps its tracks, and cells are now padded by one site in global and
   two in detailed placement, at a place density of 0.40 instead of 0.55.
   Pin access then takes about 35 s, and the flow 19 CPU minutes with no
   route violations. One site of padding in detailed placement alone gave
   22 minutes. The first pass of the detailed router still leaves about
   1,100 violations (Metal2 spacing and shorts) and takes about
   4.5 minutes.

7. Crossings of the ranges
--------------------------

Figures in this section come from ``make crossings`` (doc/crossings.rst).

7.1 Op-amp settling of 0.67 % at ff, 1.08 V, 85 C (open)
   Fast transistors at 85 C and the lowest supply leave the op-amp 60.9 dB
   of DC gain, 23.7 % less at 0.19 V a side, and its step settles to
   0.67 % in the amplifying phase against the 0.5 % budget. The cascodes
   lose their margin to saturation when the supply is low and VT is low,
   the same cause as the gain drop at the locked ff corner. No fix was made
   in this version.

7.2 VCMI of 0.43 V at ff, 1.08 V, 85 C (open)
   VCMI follows the input pair's gate-source voltage, which falls with the
   fast, hot transistors to 0.43 V, under the 0.45 V that the plan asks of
   the comparator inputs. The comparator still decides a 1 mV input in
   284 ps with a 0.20 mV threshold at that crossing. No fix was made in
   this version.

7.3 Quarter-bias common mode 16 mV off after 2 us at ff, 1.08 V, 85 C (open)
   The start-up bench's quarter-bias op-amp ends 16.2 mV from VCMI, which
   meets the 25 mV row but never enters the 10 mV window of the start-up
   budget. The CMFB loop gain is under unity, so the replica sets most of
   the common mode, and the replica and the op-amp differ most here.

8. Mismatch
-----------

Figures in this section come from one run of ``make mismatch-blocks``, 10
fixed seeds at tt_1p20V_27C, schematic, each as 3 sigma about the mean.

8.1 Reference-gain split of -0.33 % with mismatch (open)
   The residue chain in fast mode gives a gain split between -0.20 and
   +0.29 %, within its 0.4 % budget, and a split of r/g between -0.33 and
   +0.22 % against 0.3 %. The Cr and Cs arrays have 15 and 30 units of
   22 fF, so the ratio's spread is set by the unit size. No fix was made in
   this version. The model runs with a 0.3 % split give INL 0.49 and
   0.58 LSB (doc/model.rst), so a split of this size costs little.

8.2 Comparator threshold of 12 mV at 0.61 V common mode (open)
   The StrongARM threshold spans -5.2 to +7.1 mV with its inputs at VCMI,
   within the 7.5 mV budget, and -10.3 to +12.0 mV at 0.61 V, where the
   input pair has less overdrive. The residue row holds with mismatch at
   every corner (at most 97.74 %), because the redundancy covers the
   larger threshold. With mismatch the bench's 1 mV and 10 uV decisions
   can go either way, so the study leaves their timing measures out.

9. Model
--------

9.1 SHA sine deck of 255 CPU seconds
   The first SHA sine deck kept bench/sha.sp as it stands, with RA1 as the
   load and the driver cell, and held a sample every second cycle. Eight
   samples took 255 s of ngspice CPU time at tt against about 60 s. The
   driver cell alone took about 58 s of an 89 s run. The SHA now tracks in
   every P1 and holds in every P2, its controls follow the phases through
   ideal buffers, and twelve samples take 50 s.

9.2 SHA sine samples read one hold late
   The held values were first read at the first fall of P2E after the
   start of the sampling cycle, which comes just before that cycle, so
   each read the previous sample. The fit gave a delay of one clock period
   (25.2 ns) and a residual of 373 uV. The reads now start 0.6 periods
   later, and the residual is 31 uV.

9.3 Calibrated INL of 0.759 LSB at ss with the 3 sigma splits (met, marginal)
   Once the model took the gain split (-0.245 %), the reference-gain split
   (-0.275 %) and the comparator thresholds at their 3 sigma worst, with
   each amplifier's cubic term, ``signoff sim`` of model_fast gave a
   calibrated INL of 0.759 LSB at ss_1p08V_m40C against 0.75 (0.697 at
   tt_1p20V_27C, 0.567 at ff_1p32V_85C), where the model without mismatch
   gave 0.46 LSB. The one q of the calibration cannot absorb a split
   between the two amplifiers' reference steps. The fix is a smaller
   reference-gain split (larger or better matched Cr units), which is not
   made yet.

   Once the decks with the engine ran trtol 7 like every other deck (3.20),
   the residue chain's fit at ss moved within the setting's 0.2 mV budget
   (RA1's cubic term 0.0254), and ``signoff sim`` of model_fast at
   ss_1p08V_m40C, with the mismatch table that make mismatch-table wrote
   from a make mismatch-blocks run, gave 0.737 LSB, and the .ci/run of
   a1b6ec9 0.738 LSB. The row is met by 0.012 LSB, a margin of the order of
   what the simulator setting moves, so the smaller reference-gain split
   stays the advised fix.

9.4 Slow-mode SHA figures taken at full bias
   The SHA gain and offset deck ran at full bias and a 25 ns clock in both
   modes, so slow mode's model took the SHA of fast mode. It now runs, as
   the SHA sine deck does, at quarter bias with a 100 ns clock for slow
   mode. The comparator deck is the same in both modes and now runs once a
   corner, shared by the benches of both modes.

   In the first .ci/run with it (commit 4b4118d) the operating point of the
   SHA deck failed at ff_1p32V_85C with quarter bias (gmin and source
   stepping both failed), so dc_slow and model_slow gave no figures there.
   The nodeset that put RA1's comparator latch on one side was the cause:
   without it the deck converges at ff with quarter bias (gain error
   0.344 %), and at the five other corner and mode pairs it gives the same
   gain error within 0.003 % as with it. The nodeset is gone.

   At quarter bias the SHA's gain error is 0.25 % at tt, 0.15 % at ss and
   0.34 % at ff (.ci/run of a1b6ec9), so slow mode at ff misses the plan's
   0.3 % (open, pending sha_gain_slow).
