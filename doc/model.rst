.. ===========================================================================
.. model.rst -- core model, its linearity benches and the gain sweep
.. ===========================================================================

Model of the analog core
========================

1. Model
--------

The real-number model (model/core_model.sv) replaces the SHA, the two
residue amplifiers and their comparators, and drives the calibration engine
RTL (rtl/amendgain_engine.sv) in Icarus. Each amplifier follows
g (v + c v^3) - d r Vr + offset, and each comparator decides against its own
threshold. The model benches model_fast and model_slow take the parameters
in the following table from the same block benches as dc_fast and dc_slow,
run through ``converter::block_parameters`` at the bench's own corner and
mode.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Parameter
     - Meaning
     - Source
   * - g1, g2
     - Effective gain of RA1 and RA2
     - Fit of the residue chain on transistors with a third-order term
       (section 7)
   * - r1, r2
     - Reference gain of RA1 and RA2
     - Same fit
   * - off1, off2
     - Output offset of RA1 and RA2
     - Same fit
   * - cubic1, cubic2
     - Third-order term of RA1 and RA2, relative (1/V\ :sup:`2`)
     - Same fit
   * - vos1, vos2
     - Threshold of COMP1 on RA2's residue and of COMP2, inputs at VCMI
     - StrongARM bench, offset_lo_mv
   * - vos1_fresh
     - Threshold of COMP1 on the SHA or calibration input, at 0.61 V
     - StrongARM bench, offset_hi_mv
   * - comp_noise
     - Comparator noise at every decision (input-referred rms)
     - Estimate of 0.5 mV (section 6)
   * - sha_gain, sha_offset
     - SHA gain and offset
     - SHA bench, gain_error_pct and offset_mv
   * - sha_cubic
     - Third-order term of the SHA at the record frequency, relative
     - SHA sine deck bench/sha_sine.sp (section 8)
   * - noise
     - Noise added at every sampling instant (differential rms)
     - Noise deck bench/noise.sp, the worst sampling instant (section 6)

The model benches then move the splits and thresholds to their 3 sigma
worst from the mismatch table (section 9). The dc benches take the
parameters without that shift, because their model codes are compared with
the transistors, which have no mismatch.

2. Records
----------

The testbench (model/tb_calibrate.sv) runs the records below in one run,
in this order. Every input steps once a sample, on the rising edge where
TRACK is high, and the calibration slots keep running throughout. For the
last two records G_LOAD stays high, which holds q at Cf/Cs = 16/30.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Record
     - Samples
     - Input
   * - Calibration
     - 40,000
     - Sine of 0.39 V with a period of 7919 ns
   * - Ramp, calibrated
     - 65,536
     - -0.45 V to +0.45 V, about 230 hits a code
   * - Sine, calibrated
     - 4,096
     - 0.38 V amplitude, 1781 cycles in the record (2.899 MHz in fast mode,
       0.725 MHz in slow mode)
   * - Ramp, q held at 16/30
     - 65,536
     - As the calibrated ramp

The ramp runs 14 LSB past both ends of the range, so that an uncalibrated
transfer, which spans fewer codes, still reaches codes 0 and 255. The model
does not clip.

3. Figures
----------

scripts/model_run.tcl reads the records and computes the figures with
scripts/linearity.tcl. DNL of a code is its hit count over the mean count of
codes 1 to 254, less one. INL of a code is the sum of DNL up to it, which is
the error of its upper transition from the line through the first and last
transitions. inl_lsb and dnl_lsb are the largest magnitudes over codes 1 to
254. SNDR and SFDR come from a DFT of the coherent record without a window,
over bins 1 to N/2. g_error_pct is the distance of g after 10,000 samples
from g at the end of calibration.

4. Results of the model benches
-------------------------------

The figures below come from the model, with parameters from the schematic's
block benches, by one run of ``signoff sim signoff/amendgain_adc.toml
model_fast --corner tt_1p20V_27C`` and one of model_slow on a loaded 8-core
machine. The other corners were not run as benches.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - model_fast, tt
     - model_slow, tt
   * - g after calibration
     -
     - 1.8598
     - 1.8622
   * - inl_lsb
     - 0.75 LSB
     - 0.368
     - 0.452
   * - dnl_lsb
     - 0.75 LSB
     - 0.447
     - 0.451
   * - sndr_db
     - 44 dB (fast)
     - 48.67
     - 48.55
   * - sfdr_db
     - 60 dB (fast, stretch)
     - 65.53
     - 65.70
   * - g_error_pct
     - 0.1 % (fast, stretch)
     - 0.020
     - 0.017
   * - inl_uncal_lsb, q at 16/30
     - printed only
     - 1.041
     - 0.918
   * - dnl_uncal_lsb, q at 16/30
     - printed only
     - 1.000
     - 0.957
   * - Model run (wall)
     -
     - 101 s
     - 84 s
   * - Whole bench (wall)
     -
     - 1170 s
     - 1368 s

The residue chain took 1062 s of ngspice CPU time in model_fast and 1269 s
in model_slow, most of each bench. In slow mode the sine is at 0.725 MHz. The model of these runs had no noise, so the SNDR is set by quantisation
and the residual code errors.

The model part alone was also run at the gains and reference-gain splits
that the dc runs' residue chain gave at ss_1p08V_m40C and ff_1p32V_85C
(README, section 2), with r/g = 0.5 on average and every offset at zero,
for example ``tclsh scripts/model_run.tcl -mode fast -g1 1.8587 -g2 1.8566
-r1 0.928974 -r2 0.928676 -ramp 65536 -sine 4096 -cycles 1781``. The
following table gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 12 12 12 12

   * - Case
     - g1
     - g2
     - Split of r/g (%)
     - inl_lsb
     - dnl_lsb
     - sndr_db
     - inl_uncal_lsb
   * - ss, fast
     - 1.8587
     - 1.8566
     - -0.081
     - 0.267
     - 0.438
     - 48.53
     - 1.156
   * - ff, fast
     - 1.8524
     - 1.8542
     - 0.023
     - 0.444
     - 0.454
     - 48.33
     - 1.371
   * - ss, slow
     - 1.8677
     - 1.8672
     - -0.049
     - 0.293
     - 0.327
     - 48.52
     - 0.683
   * - ff, slow
     - 1.8539
     - 1.8559
     - 0.036
     - 0.361
     - 0.448
     - 48.48
     - 1.292

5. Gain sweep
-------------

``make gain-sweep`` (scripts/gain_sweep.tcl) runs the model in fast mode
with both amplifiers forced to one g and r = g/2, every other part ideal,
then with a gain split of 0.4 % and a reference-gain split of 0.3 % at
g = 1.84, each shared evenly between RA1 and RA2 with either sign. Each case
calibrates, then runs both ramps. The table below is the output of one run
of ``make gain-sweep``, from the model. g_final is the engine's converged
estimate.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 10 10 10 10

   * - Case
     - g1
     - g2
     - r1/g1
     - r2/g2
     - g_final
     - inl_lsb
     - dnl_lsb
     - inl_uncal_lsb
   * - g = 1.72
     - 1.7200
     - 1.7200
     - 0.50000
     - 0.50000
     - 1.7200
     - 0.887
     - 0.728
     - 8.000
   * - g = 1.76
     - 1.7600
     - 1.7600
     - 0.50000
     - 0.50000
     - 1.7598
     - 0.633
     - 0.698
     - 5.865
   * - g = 1.80
     - 1.8000
     - 1.8000
     - 0.50000
     - 0.50000
     - 1.7999
     - 0.535
     - 0.511
     - 4.061
   * - g = 1.82
     - 1.8200
     - 1.8200
     - 0.50000
     - 0.50000
     - 1.8198
     - 0.461
     - 0.468
     - 3.038
   * - g = 1.86
     - 1.8600
     - 1.8600
     - 0.50000
     - 0.50000
     - 1.8599
     - 0.374
     - 0.448
     - 1.032
   * - Gain split +0.4 %
     - 1.8437
     - 1.8363
     - 0.50000
     - 0.50000
     - 1.8415
     - 0.421
     - 0.319
     - 2.029
   * - Gain split -0.4 %
     - 1.8363
     - 1.8437
     - 0.50000
     - 0.50000
     - 1.8383
     - 0.512
     - 0.497
     - 2.169
   * - Reference split +0.3 %
     - 1.8400
     - 1.8400
     - 0.50075
     - 0.49925
     - 1.8423
     - 0.486
     - 0.357
     - 2.037
   * - Reference split -0.3 %
     - 1.8400
     - 1.8400
     - 0.49925
     - 0.50075
     - 1.8374
     - 0.576
     - 0.476
     - 2.213

The calibrated DNL falls from 0.73 LSB at g = 1.72 to 0.51 LSB at 1.80 and
0.47 LSB at 1.82, and only the INL at g = 1.72 (0.89 LSB) exceeds 0.75 LSB.
Each split gives a different INL for either sign (0.42 and 0.51 LSB for the
gain split, 0.49 and 0.58 LSB for the reference-gain split). With q held at
16/30 every case has missing codes (57 at g = 1.72, one at g = 1.86).

6. Noise
--------

The noise is an estimate for clocked circuits from ngspice's small-signal
``.noise``, not a transient noise simulation. bench/noise.sp holds the
configurations of ra_loop and sha_loop with their loops closed, at the
mode's bias, and integrates from 1 MHz to 20 GHz the noise of the charge
that a capacitor holds when its switch opens. The band starts at 1 MHz,
because the autozero of every reset phase removes what moves more slowly
than a few master cycles. Four figures come out of the deck, and
``converter::held_noise`` combines them for each sampling instant as
follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Instant
     - Noise held
   * - RA2 holds RA1 (or RA1 holds RA2)
     - RA amplifying onto the next Cs, with that Cs's own sampling noise
   * - RA1 holds the SHA
     - SHA in hold onto RA1's Cs, with that Cs's own sampling noise
   * - SHA holds the input
     - SHA tracking, its own capacitors

The model takes the worst of the three at every instant, which overstates
the SHA's share. The noise deck alone (``signoff sim bench/blocks.toml
noise``, schematic, full bias) gave the figures below, in uV differential
rms.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - RA amplifying, next Cs
     - 402.3
     - 281.6
     - 549.3
   * - RA sampling, own Cs
     - 176.9
     - 133.4
     - 246.6
   * - SHA in hold, RA1's Cs
     - 214.3
     - 149.3
     - 321.5
   * - SHA tracking, own capacitors
     - 215.3
     - 165.7
     - 291.1
   * - Worst instant (the model's noise)
     - 439.5
     - 311.6
     - 602.1

With 440 uV at every instant the model at the ss fast-mode gains of
section 4 gives 46.9 dB SNDR and 0.51 LSB DNL, against 48.5 dB and 0.44 LSB
without noise (scripts/model_run.tcl, same seed).

The comparator noise is an estimate, not a simulation. A StrongARM's noise
is set in its regeneration, which ``.noise`` does not reach, and the kit's
noise models do not repeat in a transient run. The estimate takes the
integration phase, in which the input pair's current noise is integrated
onto the AP and AN nodes until they fall by a threshold voltage, which
gives a variance of 2 gamma kT Vov / (C Vt). With gamma = 1, an overdrive
Vov of 0.2 V, Vt of 0.4 V and about 40 fF on each of AP and AN (the drains
of the 24 um input devices and the sources of the 6 um latch devices) this
is 0.32 mV rms at 27 C. The model takes 0.5 mV rms at every decision and
every corner to cover the latch phase. The redundancy of the decisions
absorbs a threshold error of several millivolts, so the figure matters
little.

7. Third-order terms of the amplifiers
--------------------------------------

``chain::fit`` fits the pairs of each amplifier twice: with the straight
line, whose g, r, offset and worst residual the residue chain prints
(chain_g1, chain_fit1_pct and so on), and with the model's own transfer
g (v + c v\ :sup:`3`) - d r Vr + offset. The model takes g, r, offset and
c of the second fit, because a cubic term beside the straight line's g
would count the compression twice. The block report adds chain_cubic1,
chain_cubic2 and the worst residual of the cubic fit (chain_cubic_fit1_pct,
chain_cubic_fit2_pct, in % of the 0.4 V range).

8. SHA tracking distortion
--------------------------

bench/sha_sine.sp runs the SHA alone on a sine of 0.38 V differential
amplitude at the record frequency (2.899 MHz in fast mode, 0.725 MHz in
slow mode at quarter bias). The SHA tracks in every P1 and holds in every
P2, and twelve samples at 26 degree steps cover 287 degrees of the sine.
The switch controls follow the phase generator's outputs through ideal
buffers, because the driver cell's standard cells took two thirds of the
run time (Design failures, section 9.1). ``chain::tracking_fit`` fits
each held value against the input at its sampling instant (the fall of
H_ZERO) with in-phase and quadrature terms of first and third order. The
quadrature terms take up the tracking delay. The model has only an
in-phase cubic, so sha_cubic carries the magnitude of both third-order
terms, with the sign of the in-phase one, and is applied to the held input
as sha_gain (v + sha_cubic v\ :sup:`3`) + sha_offset. The block report prints
the fitted term (sha_cubic_fit), its in-phase part, the delay, HD3 at the deck's amplitude
(sha_hd3_db), the worst fit residual (sha_fit_uv) and the deck's ngspice
CPU time (sha_sine_cpu_s).

9. Mismatch
-----------

model/mismatch.txt holds the mean and 3 sigma of the gain split, the
reference-gain split and the comparator threshold at VCMI and at 0.61 V.
``make mismatch-table`` writes it with scripts/mismatch_table.tcl from the
spec/values.csv files that ``make mismatch-blocks`` leaves. The committed
table was written so from a ``make mismatch-blocks`` run (10 fixed seeds
at tt_1p20V_27C, schematic, Gear at reltol 1e-3 and trtol 7) on the tree of
commit 4b4118d before its supply ramp was drawn in pieces, as its source
line says in part. The table before it had been written
from the bounds of an earlier run of that target, recorded in commit
2994700, and differed by 0.012 % or less in the splits and 0.03 mV in the
thresholds.

The model benches add 3 sigma to the corner's own figures from runs
without mismatch, as follows:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Shift
     - Sign
   * - Gain split (g1 - g2)/g
     - -0.234 %
     - Negative, the worse sign for INL in the gain sweep (section 5)
   * - Reference-gain split of r/g
     - -0.273 %
     - Negative, as above
   * - vos1 and vos2, at VCMI
     - +6.15 mV
     - Side of the mean, where the bound is furthest from zero
   * - vos1_fresh, at 0.61 V
     - +11.17 mV
     - As above

Each split is shared evenly between RA1 and RA2, and r moves with g so
that a gain split leaves r/g alone. Both thresholds of COMP1 and that of
COMP2 take the full shift, which is more than independent comparators
give at once. The bench prints each shift as mismatch_NAME.

The model_fast run of section 11 gave -0.00072 /V\ :sup:`2` (HD3 of
-91.7 dBc at 0.38 V, a delay of 181 ps) with a worst residual of 31 uV,
which is the size of the third-order term itself, so the SHA's tracking
distortion at tt is below what the deck resolves. The deck took 50 s of
ngspice analysis time alone (``signoff sim bench/blocks.toml sha_sine
--corner tt_1p20V_27C``) and 81 s beside the other block decks.

10. What the model leaves out
-----------------------------

The parameters come from the schematics at tt for mismatch and at the
bench's corner for everything else. The SHA's third-order term is a
static cubic on the held input, so its quadrature part appears in phase,
and the comparator noise is the estimate of section 6.

11. Results with every term
---------------------------

One run of ``signoff sim signoff/amendgain_adc.toml model_fast --corner
tt_1p20V_27C`` on a loaded 8-core machine gave the figures below, from the
model with parameters from the schematics' block benches and the mismatch
table. The second table gives every corner and both modes.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Limit
     - model_fast, tt
   * - chain_cubic1, chain_cubic2 (1/V\ :sup:`2`)
     -
     - 0.00835, 0.00789
   * - Fit residual RA1, RA2, line / cubic (% of range)
     -
     - 0.055, 0.086 / 0.036, 0.039
   * - sha_cubic (1/V\ :sup:`2`)
     -
     - -0.00072
   * - vos1 and vos2 / vos1_fresh, before the mismatch shift
     -
     - 0.20 mV / 0.002 mV
   * - inl_lsb
     - 0.75 LSB
     - 0.697
   * - dnl_lsb
     - 0.75 LSB
     - 0.606
   * - sndr_db
     - 44 dB
     - 46.70
   * - sfdr_db
     - 60 dB (stretch)
     - 63.86
   * - g_error_pct
     - 0.1 % (stretch)
     - 0.014
   * - inl_uncal_lsb, q at 16/30
     - printed only
     - 2.089
   * - Residue chain / whole bench (wall)
     -
     - 957 s / 1083 s

Against the CI run of the README (INL 0.401, DNL 0.511, SNDR 46.84 dB,
SFDR 66.84 dB at tt), most of the rise in INL and DNL comes from the
mismatch shift. A model-only run with the same shifts, estimated
thresholds and no amplifier cubic term gave INL 0.614 and DNL 0.609 LSB.

The model rows of both benches at every corner, from the ``.ci/run`` of
commit a1b6ec9 on a fresh clone (schematic block benches, model with every
term and the mismatch table), are given in the following table. Every row
is met; inl_fast is met at ss_1p08V_m40C by 0.012 LSB, where the run of
302b09a, whose engine decks ran at trtol 1, had given 0.759 LSB, and
sfdr_fast, a stretch row, misses 60 dB at ff_1p32V_85C.

.. list-table::
   :header-rows: 1
   :widths: 28 12 20 20 20

   * - Figure
     - Limit
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - inl_lsb, fast / slow
     - 0.75 LSB
     - 0.653 / 0.473
     - 0.738 / 0.546
     - 0.580 / 0.554
   * - dnl_lsb, fast / slow
     - 0.75 LSB
     - 0.592 / 0.546
     - 0.568 / 0.611
     - 0.640 / 0.487
   * - sndr_db, fast
     - 44 dB
     - 46.72
     - 47.20
     - 45.34
   * - sfdr_db, fast
     - 60 dB (stretch)
     - 62.20
     - 60.60
     - 59.43
   * - g_error_pct, fast
     - 0.1 % (stretch)
     - 0.011
     - 0.011
     - 0.017
   * - inl_uncal_lsb, fast / slow
     - printed only
     - 2.10 / 1.98
     - 2.22 / 1.78
     - 2.55 / 2.39
   * - chain_cubic1, chain_cubic2, fast (1/V\ :sup:`2`)
     -
     - 0.0082, 0.0063
     - 0.0254, -0.0014
     - -0.0007, 0.0070
   * - Fit residual RA1, RA2, line / cubic, fast (% of range)
     -
     - 0.055, 0.054 / 0.036, 0.033
     - 0.161, 0.059 / 0.140, 0.049
     - 0.137, 0.062 / 0.137, 0.064
   * - sha_hd3_db, fast / slow
     -
     - -91.7 / -107.0
     - -103.2 / -107.8
     - -98.0 / -106.7
