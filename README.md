# amendgain_adc

amendgain_adc is an 8-bit algorithmic ADC hard macro for IHP SG13G2 at 1.2 V,
the shared readout converter of a multi-channel sensor chip. One flip-around
sample-and-hold (SHA) holds a queue one sample deep. Two residue amplifiers
(RA1, RA2), each with a StrongARM comparator on its input, pass the residue
back and forth and resolve ten redundant decisions in five master cycles with
a residue gain g near 1.84. A SystemVerilog engine schedules the queue, runs a
calibration conversion in every spare slot, estimates g from the major-carry
jump and reconstructs each code with that estimate.

Samples are taken every 6 master cycles and conversions every 5. Fast mode
runs a 40 MHz master clock (6.67 MS/s) and slow mode a 10 MHz clock at
quarter bias (1.67 MS/s). The full-scale input is 0.8 V differential peak to
peak.

## 1. Block diagram

```
 INP/INN ──► SHA (ota, sha_caps, sha_switches) ──┐                 ┌──────── RA2 out ◄────┐
                                                 ├─► RA1 select ─► RA1 (ota, ra_caps, ra_switches) ─► RA2
 CALP/CALN (dithered) ───────────────────────────┘   COMP1 on RA1 input      COMP2 on RA2 input
 REFP/REFN, VCM, IBIAS ─► bias (VCMI, cascode and load bias, quarter-bias switch)
 CLK ─► phasegen (P1, P2, P1E, P2E) ─► drivers (control latches, switch gates)
 COMP1, COMP2 ─► engine (queue, g estimate, reconstruction) ─► DOUT[7:0], DVALID
```

## 2. Results

The converter's rows below come from one `.ci/run` on a fresh clone of
commit a1b6ec9 with an empty HOME, whose circuits, benches and model this
version keeps, on the 8-core machine. Every figure is from the schematics,
and the linearity rows from the model with parameters from the schematics'
block benches, with noise, cubic terms and the 3 sigma splits (section 6).
The engine rows are in section 3, and the drawn residue amplifier's in
section 7. `signoff run signoff/amendgain_adc.toml` ended SIGNOFF PASS:
on the schematics every row is met at every corner, and `signoff/pending`
keeps only parts of the specification not built yet and budgets of the plan
not yet shown. With the three drawn leaves of the residue amplifier
extracted, the converter fails dc_fast and dc_slow (`signoff/pending`,
layout_ra1).

| Row | Limit | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_85C |
|---|---|---|---|---|
| dc_fast error_lsb (8 DC inputs, fast) | at most 1.5 LSB | 1 | 1 | 1 |
| dc_slow error_lsb (8 DC inputs, slow) | at most 1.5 LSB | 1 | 1 | 1 |
| agree_fast, model against transistors | at most 1 LSB | 1 | 1 | 0 |
| agree_slow, model against transistors | at most 1 LSB | 1 | 1 | 0 |
| power_fast, analog (judged at tt) | at most 4 mW | 3.16 mW | 2.32 mW | 4.03 mW |
| power_slow, analog (judged at tt) | at most 1.5 mW | 0.96 mW | 0.70 mW | 1.25 mW |
| residue_peak, worst of 10 mismatch samples | at most 98 % | 97.39 | 97.03 | 97.75 |
| inl_fast, calibrated (model) | at most 0.75 LSB | 0.653 | 0.738 | 0.580 |
| dnl_fast, calibrated (model) | at most 0.75 LSB | 0.592 | 0.568 | 0.640 |
| inl_slow, calibrated (model) | at most 0.75 LSB | 0.473 | 0.546 | 0.554 |
| dnl_slow, calibrated (model) | at most 0.75 LSB | 0.546 | 0.611 | 0.487 |
| sndr_fast, 2.899 MHz (model) | at least 44 dB | 46.72 | 47.20 | 45.34 |
| sfdr_fast, stretch (model) | at least 60 dB | 62.20 | 60.60 | 59.43 (missed) |
| g_settling_fast, stretch (model) | at most 0.1 % | 0.011 | 0.011 | 0.017 |
| inl_uncal fast / slow, q at 16/30 (model) | printed only | 2.10 / 1.98 | 2.22 / 1.78 | 2.55 / 2.39 |
| model noise fast / slow, worst sampling instant (uV rms) | printed only | 439.5 / 440.1 | 311.6 / 328.8 | 602.2 / 612.7 |
| pm_ra_dm full / quarter | at least 60 deg | 92.9 / 86.9 | 94.3 / 91.8 | 94.4 / 87.4 |
| pm_ra_cm full / quarter | at least 60 deg | 180 / 180 | 180 / 180 | 180 / 180 |
| pm_sha_dm full / quarter | at least 60 deg | 89.4 / 85.1 | 86.6 / 86.2 | 97.5 / 87.7 |
| pm_sha_cm full / quarter | at least 60 deg | 180 / 180 | 180 / 180 | 180 / 180 |
| startup full / quarter | at most 25 mV | 3.6 / 2.9 | 0.47 / 0.80 | 7.7 / 20.0 |
| control_margin_fast, engine controls outside their phases (project row) | at least 0 ns | 0.636 | 1.031 | 0.444 |

inl_fast at ss_1p08V_m40C is met by 0.012 LSB. With the engine's decks at
trtol 1, before every deck ran the one setting, it read 0.759 LSB there,
so the margin is of the order of what the simulator setting moves, and the
smaller reference-gain split stays the advised fix (`doc/failures.rst`,
3.20 and 9.3).

The common-mode rows open the CMFB loop between the op-amp's CMSENSE and
CMIN ports. That loop's gain stays under unity at every frequency (peak
-10 to -29 dB over the corners and configurations), because the pair's
own common-mode feedback through the capacitors and the reset switch holds
the outputs, so the decks print 180 degrees where no crossing exists. The
start-up time to a 10 mV window of VCMI, from VDDA at 90 % with the outputs
held at a rail, is 398 / 549 ns at tt, 571 / 802 ns at ss and 295 ns / not
reached at ff (full / quarter bias), against the plan's 0.5 us
(`signoff/pending`, startup_time). The residue peak is RA1's first residue
in a calibration slot with d0 forced against the largest clipped dither in
every sample.

The block figures that feed the model, printed by the same dc and model
runs, are given in the following table. g, r and the fit come from the
residue chain on transistors (section 4). The SHA's gain error in slow
mode now comes from its deck at quarter bias and a 100 ns clock.

| Figure | tt fast / slow | ss fast / slow | ff fast / slow | Budget |
|---|---|---|---|---|
| g1 | 1.8409 / 1.8430 | 1.8404 / 1.8483 | 1.8331 / 1.8345 | 1.82 to 1.86 |
| g2 | 1.8406 / 1.8432 | 1.8379 / 1.8481 | 1.8346 / 1.8364 | 1.82 to 1.86 |
| Fit residual RA1, RA2 (% of range) | 0.05, 0.05 / 0.06, 0.08 | 0.16, 0.06 / 0.04, 0.06 | 0.14, 0.06 / 0.12, 0.18 | 0.15 |
| Gain split (g1 - g2)/g, no mismatch (%) | 0.013 / -0.010 | 0.138 / 0.012 | -0.084 / -0.105 | 0.4 (3 sigma) |
| Reference-gain split, no mismatch (%) | -0.032 / -0.024 | -0.067 / -0.050 | 0.011 / 0.021 | 0.3 (3 sigma) |
| SHA gain error (%) | 0.20 / 0.25 | 0.12 / 0.15 | 0.29 / 0.34 (slow missed) | 0.3 |

The fast-mode codes are 17, 49, 81, 112, 143, 175, 207 and 238 at tt,
17, 48, 80, 112, 143, 175, 207 and 239 at ss, and 17, 49, 81, 112, 143,
174, 206 and 238 at ff, for the centres of codes 16, 48, 80, 112, 143,
175, 207 and 239, and slow mode gives the same codes. The first code read
16 at tt and ss in the run of 306509a, before the engine summed its
decisions as they arrive. The engine controls at the drivers' latches move
0.44 ns or more outside the phases that they gate, and with every engine
output 1 ns late (`make bridge-delay`, tt, run of 306509a) the eight codes
were the same. The residue bench runs the analog core alone, with the
engine's five controls replayed for the calibration slot with d0 forced
against the largest dither and the two threshold samples, and gives the
whole converter's peaks within 0.11 % (`doc/failures.rst`, 3.12).

That `.ci/run` took 43 minutes and about 311 CPU minutes (user and system
time of every command it ran), still over the 200 CPU-minute budget
(`signoff/pending`, ci_time), against 71 minutes and about 502 CPU minutes
for the run of 302b09a. ngspice took 238 of those minutes in the
converter configuration's command benches, by the CPU time of each run
(and 9 in the drawn amplifier's ra_loop; the deck benches ra_loop,
sha_loop and startup of the converter, which signoff runs itself, are
not timed): 790 to 910 s for each whole-converter transient, 450 to 500 s
for each residue chain, about 140 s for each of the 30 residue runs on the
analog core and 210 s for each comparator deck, with the machine full.
Every deck now runs one ngspice thread, which ngspice does not take from
OMP_NUM_THREADS (`doc/failures.rst`, 3.19), and the decks that co-simulate
the engine keep trtol at 7 as the others do (3.20).

Three planted faults, each a patch whose first lines say that it is a
deliberate test bug, stand as `[[fault]]` entries that must make a passing
item fail, as in the following table.

| Fault | Patch | Caught by | Seen |
|---|---|---|---|
| cmfb_polarity | The op-amp's CMFB sense and reference inputs swapped (`xschem/ota.sch`) | startup_full, 472 to 808 mV | faults check of the `.ci/run` above |
| engine_lms_sign | The LMS update with its sign reversed (`rtl/amendgain_engine.sv`) | engine_bench, 4 failed checks | faults check of the `.ci/run` above |
| ra_caps_cs_on_cr | One Cs unit of the array wired to the Cr net (`layout/ra_caps.tcl`) | LVS of ra_caps | faults check of `signoff run signoff/resamp.toml` |

## 3. Engine logic

The calibration engine's rows come from three command benches, each run
once by `signoff sim signoff/amendgain_adc.toml BENCH` on this version
(`make engine` and `make engine-flow`), on a machine loaded with other
runs. engine_bench runs eight tests of `tests/engine/tb_engine.sv` on the
engine and the core model in Icarus: convergence of q with paired and with
independent dither, every code centre, overrange, the 60-phase schedule,
DVALID once per sample period at 11 cycles, SLOW in both directions with
CLK changed 10 us later inside the 4096-cycle window, and the G_LOAD
preset. engine_reset counts output bits that are ever X or Z from reset
on. engine_flow takes `rtl/amendgain_engine.sv` through the kit's stock
OpenROAD flow (`scripts/engine_flow.tcl`, platform ihp-sg13g2) at a
25 ns clock with a 5 % derate, and times the routed design at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners after extraction.
The engine_flow rows come from one run of `tclsh scripts/engine_flow.tcl
-cores 1` on this version, the command that CI starts. The following
table gives the results.

| Row | Limit | Result | CPU / wall time |
|---|---|---|---|
| engine_bench failures (35 checks) | 0 | 0 | 51 s / 52 s |
| engine_reset unknown_outputs (31 bits) | 0 | 0 | 1 s / 1 s |
| engine_route route_violations | 0 | 0 | 19 min / 20 min (one thread) |
| engine_setup_slow | at least 0 ns | 5.51 ns | |
| engine_hold_slow | at least 0 ns | 0.519 ns | |
| engine_setup_fast | at least 0 ns | 9.13 ns | |
| engine_hold_fast | at least 0 ns | 0.059 ns | |

The engine sums each slot's decisions as they arrive, two terms a cycle
into one register, and the slot that closes a calibration pair sums
X+ - X- directly from the kept decisions of the first, so one three-term
adder and the two d9 candidates replace the nine-term tree, and the
stored X+ and the pair subtraction are gone. One 16 by 16 bit multiplier
still refreshes the weights, one a cycle. On the same inputs as the
engine of the last version, q follows the same values on every cycle of
the convergence runs, and the codes differ only for a few samples summed
while the weights follow a move of q, where both engines mix old and new
weights. After G_LOAD or a q written by the bench the first pair now
takes weights of one q only, so q there differs in its last bits.
`tclsh scripts/model_run.tcl -mode fast` prints the same figures with
both engines.

The routed engine has 5,347 cells (4,780 after synthesis) with
68,400 um2 of cell area on a core of 165,400 um2, still far over the aim
of about 2,500 cells (`signoff/pending`, engine_cells). The detailed
router takes 13 of the flow's 19 minutes and the global router 1.2. Both
spent about 3 minutes on each pin access until placement padded every
cell by one site in global and two in detailed placement. A variant of 3,684 cells took 34 minutes
before that change (doc/failures.rst, 6.4). The planted fault engine_lms_sign
reverses the sign of the LMS update. In a patched copy engine_bench fails
4 checks (q runs away from 1/g), and the clean bench passes.

## 4. Operation

The converter's analog blocks need 0.5 us after VDDA reaches 90 % before the
first conversion. CLK must be held still and RST_N low until then. Every
whole-converter bench does exactly that, and the start-up bench shows that
the op-amps need longer at some corners (see `signoff/pending`). DOUT and
DVALID follow a sample's track phase by 11 master cycles, once every 6
master cycles. q is preset from G_IN while G_LOAD is high.

Every deck that feeds or judges the converter runs ngspice with Gear
integration at reltol 1e-3 and trtol 7, given once in the `[spice]` options
of `signoff/amendgain_adc.toml`, on one ngspice thread. The decks that
co-simulate the engine set xtrtol to 7, because ngspice lowers trtol to 1
wherever an XSPICE device stands. `doc/simulator_setting.rst` records the
comparison that chose it, in which it stays within 0.152 mV of a converged
reference at tt and 0.088 mV at ss, inside the 0.2 mV budget, for under half
the time of trtol 1. The residue amplifiers' gain g, reference gain r
and offset, which the model takes, come from a straight-line fit of every
residue that each amplifier holds on the next stage's Cs in a conversion of
three inputs on transistors (`scripts/chain.tcl`), run inside the dc and
model benches at each corner. The dc and model benches of one mode need the
same block runs at a corner, so the first to start them keeps their figures
in `build/blocks`, under a digest of the corner, the cells, the decks and
the scripts, and the other waits for them and reads them there
(`blocks_kept = 1` in its output). The comparator deck is the same in both
modes, so the benches of both modes at a corner share it. `make clean`
empties that folder. Each ngspice run's CPU time, user and system, is read
from its process when it ends and added to its log, and each bench prints
the sum (`ngspice_cpu_s`).

## 5. Set-up and use

The project needs the following tools on the path: `signoff` (the sign-off
command; only a run whose last line is SIGNOFF PASS is signed off), ngspice
with XSPICE and its Icarus co-simulation library, xschem, Magic, Icarus Verilog,
Tcl 8.6 with tcllib, GNU make, the ihp-sg13g2 kit under `$PDK_ROOT`, and
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and its slang
front end.
`.ci/run` installs the Debian packages among them when they are missing and
stops on any other missing tool.

Two commands do all the work:

| Command | What it does |
|---|---|
| `make converter` | Builds the netlists and the engine, then runs the whole converter on transistors at the typical corner in fast mode and prints the eight codes against their ideal values (`code_NNN`, `model_NNN`, `error_lsb`) |
| `make test` | Builds everything and runs the tests of the engine, the model and the measurement code, ending with `N passed, N failed` |

`make signoff` runs `signoff run signoff/amendgain_adc.toml`. CI runs it
and `signoff run signoff/resamp.toml` side by side after the tests,
printing each bench's ngspice CPU seconds (`scripts/cpu_report.tcl`). `CORNER=ss_1p08V_m40C make
converter` picks another corner. `make engine` runs the engine's bench and
reset test, and `make engine-flow` its OpenROAD flow, as in section 3. The
flow works in `build/engine_flow`. The following targets run outside CI.

| Command | What it does |
|---|---|
| `make setting-study` | Compares the simulator settings against a converged reference (`bench/studies.toml`) |
| `make resamp` | Prints the residue chain's figures in both modes at `CORNER` |
| `make mismatch-blocks` | Runs the residue chain and the comparator bench over 10 fixed mismatch seeds at tt and prints 3 sigma of the splits and thresholds against the plan's budgets |
| `make mismatch-table` | Writes the model's mismatch table `model/mismatch.txt` from the values that `make mismatch-blocks` leaves |
| `make blocks` | Runs every block bench at `CORNER` (`bench/blocks.toml`) |
| `make crossings` | Runs every block bench at the crossings of the specification's ranges (`doc/crossings.rst`) |
| `make bridge-delay` | Runs dc_fast at `CORNER` with every engine output 1 ns late at its bridge, whose codes must equal those at no delay |
| `make gain-sweep` | Runs the model with g forced from 1.72 to 1.86 and with the budgets' splits (`doc/model.rst`) |
| `make datasheet-plots` | Runs the model at tt in fast mode with the block parameters of a model_fast log (`MODEL_LOG`, by default that of `make signoff` at tt) and the mismatch table, and draws the datasheet's curves into `doc/` with gnuplot, which CI does not need |

## 6. Model figures

The model benches model_fast and model_slow take the model's parameters
from the block benches at their corner, converge the engine on the model and
measure it (`doc/model.rst`). Section 2 gives their rows at every corner,
from the `.ci/run` of commit a1b6ec9.

The model adds, at every sampling instant, the noise of the worst instant
from `bench/noise.sp`, which integrates ngspice's `.noise` of the residue
amplifier and the SHA in each phase (an estimate for these clocked
circuits, `doc/model.rst` section 6). It also takes each amplifier's
third-order term from the residue chain fit, the SHA's tracking distortion
from a sine deck (`bench/sha_sine.sp`), a threshold for each comparator at
its own input common mode and an estimated comparator noise of 0.5 mV rms.
In the model benches the gain split, the reference-gain split and the
thresholds are moved to their 3 sigma worst (`model/mismatch.txt`,
`doc/model.rst` sections 7 to 9). `make mismatch-table` wrote that table
from a `make mismatch-blocks` run (10 fixed seeds at tt, schematic) on
the tree of commit 4b4118d before its supply ramp was drawn in pieces. The comparator noise is still a hand estimate
(`signoff/pending`, model_full).

With the 3 sigma splits the calibrated INL in fast mode rises from 0.36 to
0.46 LSB without mismatch (the `.ci/run` of 306509a) to 0.58 to 0.74 LSB
(the `.ci/run` of a1b6ec9), and at ss_1p08V_m40C it stands 0.012 LSB under
the 0.75 LSB limit (section 2). SFDR, a stretch row, falls to 59.4 dB at
ff_1p32V_85C against 60 dB. The uncalibrated INL, with q held at
Cf/Cs = 16/30, is 1.8 to 2.5 LSB. `make gain-sweep` runs the model with g
forced from 1.72 to 1.86 and with the budgets' gain and reference-gain
splits, outside CI, and `doc/model.rst` records its table.

## 7. Residue amplifier layout

The residue amplifier is drawn in Magic from the kit's device
generators, one Tcl script for each cell in `layout/`. `make layout` runs the
scripts into `build/layout/`, and `make resamp-signoff` runs
`signoff run signoff/resamp.toml`, which judges DRC with the kit's KLayout
deck, LVS with netgen against the xschem netlists less their estimated wire
loads, and the four loop margins of ra_loop with every drawn cell extracted.
`make ra-loop-schematic` prints the same margins on the schematics at the
three corners.

The three leaves and ra_core, which joins them, are drawn. The array's
122 cap_cmim units (3.8 um square, and 3.82 um for the Cf units) form a 9
by 15 pattern inside a ring of dummies. Every capacitor
(Cs, Cr and Cf of each side) has its centroid exactly at the array centre,
which `tests/layout_test.tcl` checks. The top plates reach TopMetal1 lines
between the rows, XP and XN in turn, and the bottom plates reach Metal3
tracks under their own row.

The op-amp's P and N halves mirror about its centre. The input pair, the
switches, the cascodes and the loads interleave the two sides in ABBA order
with a shorted dummy at each end of a row, and each common-mode sense
divider is a chain of 28 rhigh segments. Magic writes rhigh without its
EXTBlock and nSD marks, so `layout/ota.tcl` writes those two marks as a
small GDS cell and reads it back. The switch cell is one row over a Metal2
channel, with the negative half drawn from the positive half's lists
mirrored about the SHORT switch in the middle, so both sides see the same
junctions and charge injection.

ra_core places the switch cell at the bottom, the array above its left part
and the op-amp, flipped so that its pins face down, above its right part.
All joins are made in one channel between them, with Metal3 tracks along
it and Metal4 columns across it. XP and XN run on Metal5 above the channel,
over a strip with no Metal3 under it, and rise from the switch cell at
equal offsets from its centre. Because the array's XN bus is on the side
away from the op-amp, the XN line is 163 um long and the XP line 83 um.
Control lines and switch inputs leave the switch cell on its own tracks, to
the left edge and the bottom, and never enter the channel. The following
table gives the drawn cells, as `make layout` and the last `signoff run
signoff/resamp.toml` report them.

| Cell | Script | Size | Area | DRC | LVS |
|---|---|---|---|---|---|
| ra_caps | `layout/ra_caps.tcl` | 138.3 um x 95.8 um | 13 251 um2 | 0 errors | match |
| ota | `layout/ota.tcl` | 61.2 um x 145.9 um | 8 935 um2 | 0 errors | match |
| ra_switches | `layout/ra_switches.tcl` | 200.2 um x 18.6 um | 3 723 um2 | 0 errors | match |
| ra_core | `layout/ra_core.tcl` | 202.0 um x 177.1 um | 35 764 um2 | 0 errors | match |

![ra_caps layout](doc/ra_caps.png)

![ra_core layout](doc/ra_core.png)

Both plots are made by `make layout-plot` (`layout/plot.py` in KLayout).
ra_core is judged against `spice/ra_core.spice`, which instantiates the
three leaves. Magic extracts 3.19 pF of wiring from ra_core, 0.33 pF more
than from its three leaves apart (pex in the `signoff run
signoff/resamp.toml` of this version). The ra_loop bench joins the extracted
leaves in its own deck, so that channel wiring is not in its figures. Magic
extracts
56 fF from each summing node of the array to VSS and 52 fF
between XP and XN, where the schematic estimates 8 fF, and 150 fF on OUTP
and 160 fF on OUTN. The op-amp adds 1.34 pF of wiring in all, and the
switch cell 0.67 pF. With the three leaves extracted, `signoff sim
signoff/resamp.toml ra_loop` at each corner gives the loop figures in the
following table, beside `make ra-loop-schematic` in the `.ci/run` of
306509a. The loop margins hold after extraction, and the amplifying-phase
crossing at full bias falls by 37 to 50 %, but the converter with the three
drawn leaves extracted fails dc_fast and dc_slow.

| Corner | Margin, full bias | Margin, quarter bias | Crossing, full bias | Crossing, quarter bias |
|---|---|---|---|---|
| tt_1p20V_27C | 88.5 deg (93.2) | 84.6 deg (87.0) | 63 MHz (101) | 18.9 MHz (31.0) |
| ss_1p08V_m40C | 88.7 deg (94.7) | 88.8 deg (91.9) | 65 MHz (103) | 19.1 MHz (30.4) |
| ff_1p32V_85C | 88.3 deg (94.8) | 84.4 deg (87.5) | 70 MHz (139) | 18.2 MHz (31.4) |

Schematic figures are in parentheses. The common-mode loop gain stays under
unity in both runs (peak -9.8 to -13.2 dB in the amplifying phase,
extracted), which the deck counts as 180 degrees. The bench runs each of
the deck's four configurations as a deck of its own, because with all 16
instances of the extracted cells in one deck the operating point fails at
ss (doc/failures.rst 5.5).

## 8. Contents

The following table lists the folders.

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics |
| `spice/` | Hand-written SPICE above the leaves (sha, resamp, core, amendgain_adc) and the engine's co-simulation wrapper |
| `rtl/` | Calibration engine in synthesisable SystemVerilog |
| `model/` | Real-number model of the analog core and its calibration testbench |
| `bench/` | ngspice decks of the blocks and of the rows, and the configurations of the studies and crossings outside CI |
| `scripts/` | Tcl bench drivers and measurement code |
| `signoff/` | Sign-off configurations of the converter and of the drawn residue amplifier, their locked limits and the pending list |
| `tests/` | Tests, with written inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Design review, design failures, the choice of simulator setting, the model, the crossings, the layout plot and the datasheet's curves |
| `doc/datasheet.rst` | Datasheet of the macro: pins, timing, both modes at every corner, power, area, the model's curves and the open items |
| `layout/` | Magic Tcl scripts of the drawn residue amplifier cells and the script of their plots |

