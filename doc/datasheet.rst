.. ===========================================================================
.. datasheet.rst -- amendgain_adc datasheet, fast and slow mode
.. ===========================================================================

amendgain_adc datasheet
=======================

1. Description
--------------

amendgain_adc is an 8-bit algorithmic ADC hard macro for IHP SG13G2 with
1.2 V devices. A flip-around sample-and-hold (SHA) holds a queue one sample
deep. Two residue amplifiers (RA1, RA2), each with a StrongARM comparator on
its input, pass the residue back and forth and resolve ten redundant
decisions in five master cycles with a residue gain g near 1.84. A
SystemVerilog calibration engine schedules the queue, runs a calibration
conversion with a dithered input in every spare slot, estimates g from the
major-carry jump and reconstructs each code with that estimate, in the
background and without interrupting the samples.

Samples are taken every 6 master cycles and conversions run every 5. The
full-scale input is 0.8 V differential peak to peak, so one LSB is
3.125 mV. The output code is offset binary, with code 128 at zero
differential input. The SLOW pin selects one of the two modes in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Quantity
     - Fast mode (SLOW = 0)
     - Slow mode (SLOW = 1)
   * - Master clock CLK
     - 40 MHz
     - 10 MHz
   * - Sample rate
     - 6.67 MS/s
     - 1.67 MS/s
   * - Op-amp bias
     - full
     - quarter
   * - Latency, track phase to DVALID
     - 11 master cycles (275 ns)
     - 11 master cycles (1.1 us)

The signal flow is shown below.

.. code-block:: text

    INP/INN ──► SHA ──┐                    ┌────────── RA2 out ◄──────┐
                      ├─► RA1 input select ─► RA1 ──────────────────► RA2
    CALP/CALN ────────┘   COMP1 on RA1 input        COMP2 on RA2 input
    REFP/REFN, VCM, IBIAS ─► bias (VCMI, cascode bias, quarter-bias switch)
    CLK ─► phase generator (P1, P2, P1E, P2E) ─► drivers ─► switches
    COMP1, COMP2 ─► engine (queue, g estimate, reconstruction) ─► DOUT[7:0], DVALID

Chip simulations use the real-number model of the analog core
(``core_model`` in model/core_model.sv) connected to the engine RTL
itself (``amendgain_engine`` in rtl/amendgain_engine.sv), as the model
testbench model/tb_calibrate.sv connects them. The model takes the
differential input and calibration voltages as reals and its block
parameters as plusargs, one set for each mode (for example
``+g1_fast=1.84128``). Section 4.5 gives the parameters at the typical
corner.

2. Pins
-------

The macro has the pins in the following table, in the order of its SPICE
subcircuit. The analog domain is supplied by VDDA and the logic domain by
VDDD, both at 1.2 V nominal and from 1.08 to 1.32 V. The levels given are
those every whole-converter testbench applies.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Name
     - Direction
     - Domain
     - Description
   * - VDDA
     - supply
     - analog
     - Supply of the SHA, residue amplifiers, comparators and bias, 1.2 V
   * - VSS
     - supply
     - both
     - Ground of both domains
   * - VDDD
     - supply
     - logic
     - Supply of the phase generator, switch drivers, engine and output
       buffers, at the level of VDDA
   * - INP, INN
     - input
     - analog
     - Signal input, VCM ± 0.2 V a side, 0.8 V differential peak to peak
       full scale. Driven through 100 Ω a side in the testbenches
   * - CALP, CALN
     - input
     - analog
     - Calibration input around VCM, carrying Gaussian dither of 1 LSB rms
       clipped at 2.5 sigma. Driven through 100 Ω a side
   * - REFP, REFN
     - input
     - analog
     - Reference, 0.8 V and 0.4 V (Vr = 0.4 V differential), each through
       100 Ω
   * - VCM
     - input
     - analog
     - Common mode of the inputs and the reference, 0.6 V through 100 Ω
   * - IBIAS
     - input
     - analog
     - Master bias current of 10 µA, sunk from the pin by a source with
       1 MΩ in parallel with 0.5 pF
   * - CLK
     - input
     - logic
     - Master clock, 40 MHz (fast) or 10 MHz (slow), 50 % duty cycle. Both
       clock edges are used
   * - SLOW
     - input
     - logic
     - 1 selects slow mode. Synchronised to CLK, and applied at the next
       pattern boundary (section 3.3)
   * - RST_N
     - input
     - logic
     - Reset, active low. Asserted asynchronously, released synchronously
       to CLK
   * - G_LOAD
     - input
     - logic
     - While high, the gain estimate q of the active mode is held at G_IN.
       Synchronised to CLK
   * - G_IN[15:0]
     - input
     - logic
     - Preset of q = 1/g as an unsigned fraction, q = G_IN / 65536. Must
       be stable while G_LOAD is high
   * - DOUT[7:0]
     - output
     - logic
     - Output code, offset binary, through sg13g2_buf_2 buffers. The
       testbenches load each bit with 20 fF
   * - DVALID
     - output
     - logic
     - High for one master cycle when DOUT carries a new code, once every
       6 master cycles

The engine's gain readback (``g_out`` of the engine RTL) is not brought out
to a pin of the macro netlist.

3. Timing
---------

3.1 Start-up and reset
~~~~~~~~~~~~~~~~~~~~~~

The analog blocks need their start-up time after VDDA reaches 90 % of its
level before the first sample. CLK must be held still and RST_N low until
then. Every whole-converter testbench holds CLK for 0.5 us after the supply
ramp and releases RST_N 2.4 master cycles after CLK starts. The start-up
bench measures the time for every op-amp's output common mode to come
within 10 mV of VCMI, from the outputs held at a rail. The following table
gives its figures from the schematics, as recorded in the README, section 2.
The time needed is over 0.5 us, or the window is never reached, at four of
the six points, so 0.5 us is not yet a safe start-up time (section 8,
startup_time).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Start-up to 10 mV of VCMI (schematic)
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - Full bias (fast mode)
     - 398 ns
     - 571 ns
     - 295 ns
   * - Quarter bias (slow mode)
     - 549 ns
     - 802 ns
     - not reached, 20 mV after 2 us

While RST_N is low, DOUT and DVALID are low and the op-amp bias follows the
SLOW pin directly. The engine leaves reset two rising CLK edges after
RST_N rises and takes the mode that SLOW shows then, with no hold window.
Both gain registers start at q = 16/30 (g = 1.875), and calibration runs
from the first pattern. Section 7 shows the estimate converging.

3.2 Conversion and output
~~~~~~~~~~~~~~~~~~~~~~~~~

The phases P1 and P2 are the two halves of the master cycle. Samples are
taken every 12 phases and conversions start every 10, so the pattern
repeats every 60 phases (30 master cycles), with five samples and six
conversion slots. The slot that finds the queue empty runs a calibration
conversion on CALP/CALN. The sample rate is therefore fCLK/6 in either
mode.

DOUT changes on a rising edge of CLK, and DVALID rises on the same edge and
stays high for one master cycle. The code of a sample appears 11 master
cycles after the rising edge that starts its track phase, which is 275 ns in
fast mode and 1.1 us in slow mode. DOUT holds its value until the next
DVALID, 6 master cycles later, so it can be taken on the falling edge of CLK
while DVALID is high, as the model testbench does. engine_bench checks the
6-cycle DVALID period, the 11-cycle latency and that each code belongs to its
own sample, over 500 outputs.

3.3 Mode change
~~~~~~~~~~~~~~~

SLOW may change while the converter runs. It passes a two-stage
synchroniser, and the new mode and the bias level take effect at the next
60-phase boundary, at most 30 master cycles later. A window of 4096 master
cycles then starts, in which the conversions in flight are dropped, no
DVALID is given and the gain registers are not updated. CLK must be changed
to the new mode's frequency inside that window, because quarter bias at
40 MHz leaves the amplifiers far from settled and any update would pull q
away. Each mode keeps its own q register, so the estimate of the mode that
was left is reused when it returns. engine_bench changes SLOW in both directions, with CLK changed 10 us later, and checks the
boundary, the silent window, the frozen q and the first code after it. The
mode change has been run only on the model, not on transistors.

3.4 Gain preset
~~~~~~~~~~~~~~~

While G_LOAD is high, after a two-stage synchroniser, q of the active mode is
held at G_IN / 65536 and calibration does not move it. When G_LOAD falls,
calibration resumes from that value with its finest step, so a known q
shortens convergence after power-up. The whole-converter testbenches preset q
in this way with the g to which the engine converged on the model at the same
corner. engine_bench checks the preset.

4. Performance
--------------

4.1 Conditions and runs
~~~~~~~~~~~~~~~~~~~~~~~

Every figure in this section is judged at the three corners in the
following table, with limits from the customer specification's binding
and stretch rows.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - tt_1p20V_27C
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_1p08V_m40C
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_1p32V_85C
     - ff
     - 1.32 V
     - 85 C
     - bcs

Unless a row says otherwise, its figures come from one ``.ci/run`` on a
fresh clone of commit a1b6ec9, whose circuits, benches and model this
version keeps, as recorded in the README, section 2. Each figure is marked by its
source, as the following table defines.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Source
     - Meaning
   * - schematic
     - The whole converter or a block on transistors, from the xschem
       schematics with estimated wire loads
   * - model
     - The real-number model with the engine RTL, with block parameters from
       the schematics' block benches at the same corner and mode
   * - extracted
     - The residue amplifier's three drawn leaves (ota, ra_caps and
       ra_switches), each extracted by Magic from its layout and joined in
       the bench's own deck, without ra_core's channel wiring. For the
       engine, the routed design after extraction in the OpenROAD flow

The model adds noise at every sampling instant, the worst instant's figure
from ngspice's ``.noise`` of the residue amplifier and the SHA in each
phase at the bench's corner and mode (bench/noise.sp). This is an estimate
for clocked circuits from their small-signal noise, not a transient noise
simulation. The model also takes each amplifier's cubic term, the SHA's
tracking distortion, a threshold for each comparator and an estimated
comparator noise, and the model benches move the splits and thresholds to
their 3 sigma worst from a table that ``make mismatch-table`` wrote from a
``make mismatch-blocks`` run on the tree of commit 4b4118d (section 4.5,
section 8, model_full).

4.2 Fast mode
~~~~~~~~~~~~~

The rows of fast mode (40 MHz, full bias) are given in the following table,
every figure from the ``.ci/run`` of commit a1b6ec9. The row dc_fast_typical
is dc_fast at tt alone, and the power rows are in section 5.

.. list-table::
   :header-rows: 1
   :widths: 28 14 11 11 11 11 14

   * - Row
     - Limit
     - Source
     - tt
     - ss
     - ff
     - Status
   * - dc_fast, code error of 8 DC inputs
     - at most 1.5 LSB
     - schematic
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - met
   * - agree_fast, model against transistors on the 8 codes
     - at most 1 LSB
     - model and schematic
     - 1 LSB
     - 1 LSB
     - 0 LSB
     - met
   * - inl_fast, calibrated INL
     - at most 0.75 LSB
     - model
     - 0.653 LSB
     - 0.738 LSB
     - 0.580 LSB
     - met (by 0.012 LSB at ss)
   * - dnl_fast, calibrated DNL
     - at most 0.75 LSB
     - model
     - 0.592 LSB
     - 0.568 LSB
     - 0.640 LSB
     - met
   * - sndr_fast, 2.899 MHz sine, with noise
     - at least 44 dB
     - model
     - 46.72 dB
     - 47.20 dB
     - 45.34 dB
     - met
   * - sfdr_fast, 2.899 MHz sine (stretch)
     - at least 60 dB
     - model
     - 62.20 dB
     - 60.60 dB
     - 59.43 dB
     - missed at ff
   * - g_settling_fast, g after 10,000 samples from its final value (stretch)
     - at most 0.1 %
     - model
     - 0.011 %
     - 0.011 %
     - 0.017 %
     - met
   * - inl_uncal_fast, q held at 16/30
     - printed only
     - model
     - 2.10 LSB
     - 2.22 LSB
     - 2.55 LSB
     - printed
   * - pm_ra_dm_full, RA differential loop
     - at least 60 deg
     - schematic
     - 92.9 deg
     - 94.3 deg
     - 94.4 deg
     - met
   * - pm_ra_cm_full, RA common-mode loop
     - at least 60 deg
     - schematic
     - 180 deg
     - 180 deg
     - 180 deg
     - met
   * - pm_sha_dm_full, SHA differential loop in hold
     - at least 60 deg
     - schematic
     - 89.4 deg
     - 86.6 deg
     - 97.5 deg
     - met
   * - pm_sha_cm_full, SHA common-mode loop in hold
     - at least 60 deg
     - schematic
     - 180 deg
     - 180 deg
     - 180 deg
     - met
   * - startup_full, common-mode error 2 us after the supply ramp
     - at most 25 mV
     - schematic
     - 3.6 mV
     - 0.47 mV
     - 7.7 mV
     - met
   * - control_margin_fast, engine controls at the drivers outside the
       phases that they gate (project row)
     - at least 0 ns
     - schematic
     - 0.636 ns
     - 1.031 ns
     - 0.444 ns
     - met

The 8 DC inputs are the centres of codes 16, 48, 80, 112, 143, 175, 207
and 239, reconstructed with the g to which the engine converges on the model
at the same corner. At tt they gave codes 17, 49, 81, 112, 143, 175, 207
and 238, at ss 17, 48, 80, 112, 143, 175, 207 and 239, and at ff 17, 49,
81, 112, 143, 174, 206 and 238. Slow mode gives the same codes. The common-mode loops never reach unity gain (peak -10 to -29 dB),
because the pair's own common-mode feedback through the capacitors holds
the outputs, and the decks print 180 degrees where no crossing exists.

4.3 Slow mode
~~~~~~~~~~~~~

The rows of slow mode (10 MHz, quarter bias) are given in the following
table, every figure from the ``.ci/run`` of commit a1b6ec9. The customer
specification states no SNDR or SFDR row for slow mode, and none is recorded
for this version.

.. list-table::
   :header-rows: 1
   :widths: 28 14 11 11 11 11 14

   * - Row
     - Limit
     - Source
     - tt
     - ss
     - ff
     - Status
   * - dc_slow, code error of 8 DC inputs
     - at most 1.5 LSB
     - schematic
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - met
   * - agree_slow, model against transistors on the 8 codes
     - at most 1 LSB
     - model and schematic
     - 1 LSB
     - 1 LSB
     - 0 LSB
     - met
   * - inl_slow, calibrated INL
     - at most 0.75 LSB
     - model
     - 0.473 LSB
     - 0.546 LSB
     - 0.554 LSB
     - met
   * - dnl_slow, calibrated DNL
     - at most 0.75 LSB
     - model
     - 0.546 LSB
     - 0.611 LSB
     - 0.487 LSB
     - met
   * - inl_uncal_slow, q held at 16/30
     - printed only
     - model
     - 1.98 LSB
     - 1.78 LSB
     - 2.39 LSB
     - printed
   * - pm_ra_dm_quarter, RA differential loop
     - at least 60 deg
     - schematic
     - 86.9 deg
     - 91.8 deg
     - 87.4 deg
     - met
   * - pm_ra_cm_quarter, RA common-mode loop
     - at least 60 deg
     - schematic
     - 180 deg
     - 180 deg
     - 180 deg
     - met
   * - pm_sha_dm_quarter, SHA differential loop in hold
     - at least 60 deg
     - schematic
     - 85.1 deg
     - 86.2 deg
     - 87.7 deg
     - met
   * - pm_sha_cm_quarter, SHA common-mode loop in hold
     - at least 60 deg
     - schematic
     - 180 deg
     - 180 deg
     - 180 deg
     - met
   * - startup_quarter, common-mode error 2 us after the supply ramp
     - at most 25 mV
     - schematic
     - 2.9 mV
     - 0.80 mV
     - 20.0 mV
     - met

4.4 Rows common to both modes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The residue range under mismatch and the engine's rows are given in the
following table. The residue peak is RA1's first residue in a calibration
slot with d0 forced against the largest clipped dither, the worst of 10
fixed-seed mismatch samples, from the ``.ci/run`` of commit a1b6ec9, whose
residue bench runs the analog core alone with the engine's controls
replayed for the slots that set the peaks. The
engine rows do not depend on a SPICE corner. They come from one run each of
``make engine`` and ``make engine-flow`` on the version recorded in the
README, section 3, and the ``.ci/run`` of commit a1b6ec9 gave the same
figures. The flow times the routed engine at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate,
at a 25 ns clock.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 32

   * - Row
     - Limit
     - Source
     - Figure
   * - residue_peak, share of the next stage's range
     - at most 98 %
     - schematic
     - 97.39 % (tt), 97.03 % (ss), 97.75 % (ff)
   * - engine_bench, failed checks of 35
     - 0
     - engine RTL and model, Icarus
     - 0
   * - engine_reset, output bits unknown after reset, of 31
     - 0
     - engine RTL, Icarus
     - 0
   * - engine_route, router and antenna violations
     - 0
     - routed engine
     - 0
   * - engine_setup_slow / engine_hold_slow
     - at least 0 ns
     - routed engine, extracted
     - 5.51 ns / 0.519 ns
   * - engine_setup_fast / engine_hold_fast
     - at least 0 ns
     - routed engine, extracted
     - 9.13 ns / 0.059 ns

The drawn residue amplifier has a sign-off configuration of its own. With
its three leaves extracted, ra_loop gives 88.5, 88.7 and 88.3 deg at full
bias and 84.6, 88.8 and 84.4 deg at quarter bias at tt, ss and ff, and the
common-mode loop gain stays under unity, counted as 180 deg (extracted,
``signoff sim signoff/resamp.toml ra_loop``, README section 7). The loop
margins hold after extraction, but the converter with the three drawn
leaves extracted fails dc_fast and dc_slow.

4.5 Model parameters at the typical corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block parameters that the model takes in fast mode at tt_1p20V_27C are
given in the following table, as printed by the model_fast bench of the
``.ci/run`` of commit a1b6ec9, from the schematics' residue chain,
StrongARM bench, SHA benches and noise deck. The model bench then moves the
gains, reference gains and thresholds to their 3 sigma worst from
model/mismatch.txt (last column). The curves in section 7 use these
parameters with those shifts.

.. list-table::
   :header-rows: 1
   :widths: 20 34 20 26

   * - Plusarg
     - Meaning
     - Value
     - Source, mismatch shift
   * - g1, g2
     - Effective gain of RA1 and RA2, cubic fit
     - 1.83904, 1.83894
     - Residue chain, gain split -0.234 %
   * - r1, r2
     - Reference gain of RA1 and RA2
     - 0.924476, 0.924526
     - Residue chain, reference-gain split -0.273 %
   * - cubic1, cubic2
     - Third-order term of RA1 and RA2
     - 0.00824, 0.00632 /V\ :sup:`2`
     - Residue chain
   * - off1, off2
     - Output offset of RA1 and RA2
     - 25.5 µV, 42.0 µV
     - Residue chain
   * - vos1, vos2
     - Comparator threshold at VCMI
     - 0.201 mV
     - StrongARM bench, +6.15 mV
   * - vos1_fresh
     - COMP1 threshold on a fresh input, at 0.61 V
     - 0.002 mV
     - StrongARM bench, +11.17 mV
   * - comp_noise
     - Comparator input noise
     - 0.5 mV rms
     - Estimate (doc/model.rst)
   * - sha_gain, sha_offset
     - SHA gain and offset
     - 0.998041, 40.5 µV
     - SHA bench
   * - sha_cubic
     - SHA tracking distortion at 2.899 MHz
     - -0.00072 /V\ :sup:`2`
     - SHA sine deck (HD3 -91.7 dBc)
   * - noise
     - Noise of the worst sampling instant
     - 439.5 µV rms
     - bench/noise.sp

Voltages are passed in volts (for example ``+off1_fast=1.67e-5``).

The gains of both modes at every corner, from the straight-line fit of the
same block runs of the ``.ci/run`` of commit a1b6ec9, are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Gain
     - tt, fast / slow
     - ss, fast / slow
     - ff, fast / slow
   * - g1
     - 1.8409 / 1.8430
     - 1.8404 / 1.8483
     - 1.8331 / 1.8345
   * - g2
     - 1.8406 / 1.8432
     - 1.8379 / 1.8481
     - 1.8346 / 1.8364

5. Power
--------

The analog supply power (VDDA) while converting is given in the following
table, from the whole converter on the schematics in the dc benches of the
``.ci/run`` of commit a1b6ec9. The customer specification sets its limits at
tt_1p20V_27C only, where both are met. At ff_1p32V_85C fast mode draws
4.03 mW, over the 4 mW that holds at typical.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Mode
     - Limit at tt
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - Fast, 40 MHz, full bias
     - at most 4 mW
     - 3.16 mW
     - 2.32 mW
     - 4.03 mW
   * - Slow, 10 MHz, quarter bias
     - at most 1.5 mW
     - 0.96 mW
     - 0.70 mW
     - 1.25 mW

The logic supply VDDD (phase generator, drivers, engine and output buffers)
is not measured by any bench, so its power is not known. In the
whole-converter runs the engine runs as an Icarus co-simulation and draws
nothing from VDDD.

6. Area
-------

Of the macro the residue amplifier without its comparator is drawn, in
Magic from the kit's device generators: the op-amp (ota), the capacitor
array (ra_caps), the switch cell (ra_switches) and ra_core, which joins
them. The array's 122 cap_cmim units
(3.8 um square, 3.82 um for the Cf units) form a 9 by 15 common-centroid
pattern inside a ring of dummies, and every capacitor (Cs, Cr and Cf of each
side) has its centroid at the array centre. The op-amp's halves mirror
about its centre with the pair, switches, cascodes and loads interleaved in
ABBA order, and the switch cell's halves mirror about its middle. The
following table gives their sizes from ``make layout`` and ``signoff run
signoff/resamp.toml`` (README, section 7). In ra_core the array and the
op-amp sit side by side above the switch cell, and every join is made in
one channel between them. The summing nodes run on Metal5 over a strip of
that channel with no Metal3 under it, and the control lines stay in the
switch cell.

.. list-table::
   :header-rows: 1
   :widths: 20 25 20 15 20

   * - Cell
     - Size
     - Area
     - DRC
     - LVS
   * - ota
     - 61.2 um x 145.9 um
     - 8 935 um²
     - 0 errors
     - match
   * - ra_caps
     - 138.3 um x 95.8 um
     - 13 251 um²
     - 0 errors
     - match
   * - ra_switches
     - 200.2 um x 18.6 um
     - 3 723 um²
     - 0 errors
     - match
   * - ra_core
     - 202.0 um x 177.1 um
     - 35 764 um²
     - 0 errors
     - match

The layout plots below are drawn from the Magic layouts by ``make
layout-plot`` in KLayout.

.. image:: ra_caps.png
   :alt: Layout of the ra_caps capacitor array

.. image:: ra_core.png
   :alt: Layout of ra_core, the residue amplifier without its comparator

The macro as a whole is not drawn yet. The SHA, the comparators,
the bias, the phase generator, the drivers and the floorplan have no
layout, so the area of the macro is not known. The engine
alone, routed by the stock OpenROAD flow in ``make engine-flow``, has
5,347 cells with 68,400 um² of cell area on a core of 165,400 um², far over
the aim of about 2,500 cells (section 8, engine_cells).

7. Curves
---------

The curves below are from the model in fast mode at tt_1p20V_27C, with the
block parameters of section 4.5 as the model_fast bench of the ``.ci/run``
of commit a1b6ec9 printed them, the mismatch shifts of model/mismatch.txt
and a noise of 439.5 uV rms at every sampling instant, made by ``make
datasheet-plots`` with that bench's log (scripts/datasheet_plots.tcl,
which also writes their data to build/datasheet). The PNGs are generated files, committed with that target.
The run calibrates on 40,000 samples of a slow full-scale sine with dither
seed 12345, then records a 65,536-sample ramp over -0.45 to +0.45 V (about
230 hits a code) and a coherent sine of 1781 cycles in 4096 samples,
0.38 V in amplitude (2.899 MHz), as the model_fast bench does. That run
gave the figures in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure (model, fast mode, tt_1p20V_27C)
     - make datasheet-plots
     - Row limit
   * - g after 40,000 samples
     - 1.8370
     -
   * - g after 10,000 samples from its final value
     - 0.011 %
     - at most 0.1 %
   * - Calibrated INL
     - 0.653 LSB
     - at most 0.75 LSB
   * - Calibrated DNL
     - 0.592 LSB
     - at most 0.75 LSB
   * - SNDR, 2.899 MHz
     - 46.71 dB
     - at least 44 dB
   * - SFDR, 2.899 MHz
     - 62.21 dB
     - at least 60 dB
   * - INL with q held at 16/30
     - 2.10 LSB
     - printed only

The bench printed its parameters to six digits, so SNDR and SFDR differ
from the bench's 46.72 and 62.20 dB in the second decimal.

The calibrated DNL and INL against code are shown below. INL is the error of
each code's upper transition from the line through the first and last
transitions.

.. image:: inl_dnl.png
   :alt: Calibrated DNL and INL against code, model, fast mode, tt

The spectrum of the 2.899 MHz sine, referred to a full-scale sine of
128 LSB amplitude, is shown below. The model adds 439.5 uV rms at every
sampling instant, the worst instant of the noise deck at tt and full bias,
so the floor holds that noise besides quantisation and residual code
error.

.. image:: spectrum.png
   :alt: Output spectrum of the 2.899 MHz coherent sine, model, fast mode, tt

The gain estimate g = 1/q while calibrating is shown below, read every 100
samples from q = 16/30 at reset. The grey line marks 10,000 samples, where
the g_settling_fast row is judged.

.. image:: g_estimate.png
   :alt: Gain estimate against samples, model, fast mode, tt

8. Unmet rows and items not built
---------------------------------

The following table lists what the pending list holds open, with the best
figure of each, and first the one stretch row that is missed.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Item
     - State
     - Best figures
   * - sfdr_fast (stretch)
     - missed
     - 59.43 dB at ff_1p32V_85C against 60 dB (model). A stretch row, so
       not an open item of signoff/pending
   * - layout_ra1
     - partly built
     - ota, ra_caps, ra_switches and ra_core, which joins them, are drawn
       (0 DRC errors and an LVS match each, 8 935, 13 251, 3 723 and
       35 764 um²). The converter configuration still simulates the
       schematics. The loop margins hold after extraction, but the
       converter with the three drawn leaves extracted fails dc_fast and
       dc_slow, so the drawn cells do not yet meet the specification
   * - model_full
     - partly built
     - The model takes noise, cubic terms, SHA tracking distortion, a
       threshold for each comparator and the 3 sigma splits and thresholds,
       from a mismatch table generated from a mismatch run, but the
       comparator noise is a hand estimate of 0.5 mV rms
   * - fault_cr_branch
     - not built
     - The planted circuit fault that moves a model figure (Cr of 14 units
       for g = 1.8). By hand, the model with both reference gains scaled by
       14/15 gives codes 3 to 7 LSB off. Its catch reruns model_fast at
       three corners after the spec stage, about 50 CPU minutes more on a
       CI that is already over its budget
   * - startup_time
     - missed
     - Start-up to 10 mV of VCMI takes 571 ns (full) and 802 ns (quarter)
       at ss_1p08V_m40C and 549 ns at tt quarter bias, and at ff quarter
       bias settles 20 mV away, against 0.5 us (schematic, section 3.1)
   * - crossing_ff_low
     - missed
     - At ff, 1.08 V, 85 C the op-amp step settles to 0.67 % against 0.5 %,
       VCMI falls to 0.43 V against the comparators' 0.45 V floor, and the
       quarter-bias common mode stays 16.2 mV from VCMI after 2 us
       (schematic, ``make crossings``). Every row fed by the block benches is
       met at every crossing
   * - gain_drop
     - missed
     - The op-amp gain drops by 13.4 % at ss_1p08V_m40C and 21.7 % at
       ff_1p32V_85C at 0.19 V swing a side, against 10 % (schematic)
   * - residue_fit
     - missed
     - The residue chain fit residual is 0.178 % of range for RA2 in slow
       mode at ff_1p32V_85C and 0.161 % for RA1 in fast mode at
       ss_1p08V_m40C against 0.15 %, and 0.04 to 0.14 % elsewhere
       (schematic)
   * - sha_gain_slow
     - missed
     - The SHA gain error at quarter bias is 0.34 % at ff_1p32V_85C against
       the plan's 0.3 % (0.25 % at tt, 0.15 % at ss), schematic, .ci/run of
       a1b6ec9
   * - ci_time
     - missed
     - The ``.ci/run`` of commit a1b6ec9 took 43 minutes and about 311 CPU
       minutes on 8 cores against 200 CPU minutes (302b09a: 71 and 502).
       ngspice took 238 of them in the converter's command benches, the
       six whole-converter transients about 86 and the 30 residue runs
       about 70
   * - engine_cells
     - missed
     - The engine synthesises to 4,780 cells (5,347 routed) against about
       2,500, and its flow takes about 19 CPU minutes on one thread
   * - mismatch_budgets
     - missed
     - Over 10 fixed seeds at tt (schematic), 3 sigma of the reference-gain
       split spans -0.332 to +0.214 % against 0.3 %, and of the comparator
       threshold at 0.61 V common mode -10.3 to +12.0 mV against 7.5 mV.
       The gain split (-0.20 to +0.29 % against 0.4 %) and the threshold at
       VCMI (-5.2 to +7.1 mV) are met
