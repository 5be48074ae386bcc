# ============================================================================
# converter.tcl -- block parameters, model run and whole-converter decks
# ============================================================================

source [file join [file dirname [info script]] store.tcl]

namespace eval converter {
    variable lead_samples 0
    variable latency      11
    variable dither_seed  20261220

    # CLK is held still from the supply ramp until the analog start-up time
    # has passed, so the op-amps reach their common mode before the first
    # sample at little cost in time points. RST_N is released after it.
    variable ramp    10e-9
    variable startup 0.5e-6

    # Delay added to every engine output at its bridge, in seconds
    variable bridge_delay 0

    # Truncation error tolerance (trtol) of the decks that co-simulate the
    # engine. ngspice lowers trtol from its default of 7 to 1 in any deck
    # with an XSPICE device unless xtrtol is set, which would give those
    # decks a tighter setting than the block and core decks and about twice
    # their time points. The configuration's setting keeps 7 in all of them.
    variable trtol 7

    # Input-referred comparator noise, an estimate (V rms, doc/model.rst)
    variable comparator_noise 0.5e-3

    # Engine controls at the drivers' latches and the phase that each gates.
    # A control latched in P2 acts in P1 and must move only while P1 is low,
    # and the reverse.
    variable controls {sha_q p1 cal_q p1 track_q p1 force_q p2 fd0_q p2}
}

proc converter::period {mode} {
    return [expr {$mode eq "slow" ? 100e-9 : 25e-9}]
}

proc converter::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Command bench start
# ----------------------------------------------------------------------------
# Every bench that feeds the model reads the corner from signoff, runs the
# block benches and prints their figures before anything else.

proc converter::environment {} {
    set settings [dict create]
    foreach {name variable} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST folder SIGNOFF_DIR
            vdd SIGNOFF_VDD vddd SIGNOFF_VDDD} {
        dict set settings $name [spice::setting $variable]
    }
    return $settings
}

proc converter::start_bench {root mode} {
    set settings [converter::environment]
    dict with settings {
        set parameters [converter::block_parameters $root $folder $header $netlist $mode $vdd $vddd]
    }
    dict for {name value} $parameters {
        puts [format "%-12s = %.6g" $name $value]
    }
    dict set settings parameters $parameters
    return $settings
}

# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------
# The residue amplifier, comparator and SHA decks run in parallel at the
# bench's corner. Their figures become the model's parameters for one mode.
# The dc and model benches of one mode need the same runs at each corner, so
# the first to finish keeps the figures in build/blocks under a digest of
# the corner, the cells, the decks and the scripts, and the other takes them
# from there. The kit's model files and ngspice are not in the digest, so
# make clean empties build/blocks.

proc converter::digest {root header netlist mode vdd vddd} {
    return [converter::digest_of [list $mode $vdd $vddd] $header $netlist [glob -directory $root \
            spice/*.spice rtl/*.sv scripts/chain.tcl scripts/converter.tcl scripts/measure.tcl \
            scripts/spice.tcl bench/strongarm.sp bench/sha.sp bench/sha_sine.sp bench/noise.sp]]
}

# The comparator deck is the same in both modes, so the benches of both
# modes at one corner share its figures under a digest without the mode.
proc converter::comparator_digest {root header netlist vdd vddd} {
    return [converter::digest_of [list comparator $vdd $vddd] $header $netlist [lmap name {
            bench/strongarm.sp scripts/converter.tcl scripts/measure.tcl scripts/spice.tcl} {
        file join $root $name
    }]]
}

proc converter::digest_of {parts header netlist paths} {
    package require sha1
    # signoff heads each bench's copy of the cells with the bench's name
    foreach path [list $header $netlist] {
        lappend parts [join [lsearch -all -inline -not -regexp \
                [split [converter::read_file $path] \n] {^\*}] \n]
    }
    foreach path [lsort $paths] {
        lappend parts [converter::read_file $path]
    }
    return [sha1::sha1 -hex [join $parts \x00]]
}

# Writes a result whole or not at all
proc converter::keep {store value} {
    set partial $store.[pid]
    set channel [open $partial w]
    puts $channel $value
    close $channel
    file rename -force $partial $store
}

proc converter::block_parameters {root folder header netlist mode vdd vddd} {
    set store [file join $root build blocks [converter::digest $root $header $netlist $mode $vdd $vddd].txt]
    set lock $store.lock

    if {![store::claim $store $lock]} {
        set kept [converter::read_file $store]
        if {[catch {dict get $kept parameters} parameters] || [catch {dict get $kept report} report]} {
            error "garbled block figures in $store"
        }
        puts [join $report \n]
        puts "blocks_kept       = 1"
        return $parameters
    }

    try {
        set kept [converter::run_blocks $root $folder $header $netlist $mode $vdd $vddd]
        converter::keep $store [dict remove $kept cpu_s]
    } finally {
        file delete $lock
    }

    puts [join [dict get $kept report] \n]
    puts [format "chain_cpu_s       = %.1f" [dict get $kept cpu_s]]
    puts "blocks_kept       = 0"
    return [dict get $kept parameters]
}

proc converter::block_deck {root header netlist name mode} {
    set body [spice::bench_body [file join $root bench $name.sp]]
    # Slow mode runs the op-amps at quarter bias, and the clocked decks at
    # the 100 ns clock
    if {$mode eq "slow" && $name in {noise sha sha_sine}} {
        set body [converter::replace_once $body ".param quarter=0" ".param quarter=1" \
                bench/$name.sp]
    }
    if {$mode eq "slow" && $name in {sha sha_sine}} {
        set body [converter::replace_once $body ".param per=25n" ".param per=100n" \
                bench/$name.sp]
    }
    set text [spice::wrap "$name block bench" [list $header $netlist] $body]
    set text [string map [list {$ROOT} $root] $text]
    return [converter::localised $root $text]
}

proc converter::run_blocks {root folder header netlist mode vdd vddd} {
    variable comparator_noise
    set shared [file join $root build blocks \
            comparator_[converter::comparator_digest $root $header $netlist $vdd $vddd].txt]
    set mine [expr {[store::try_claim $shared $shared.lock] eq "mine"}]
    set decks {sha sha_sine noise}
    if {$mine} {
        set decks [linsert $decks 0 strongarm]
    }
    try {
        set runs {}
        foreach name $decks {
            lappend runs [spice::start $folder block_$name \
                    [converter::block_deck $root $header $netlist $name $mode]]
        }
        set chain [converter::residue_chain $root $folder $header $netlist $mode $vdd $vddd]
        set logs [dict create]
        foreach run $runs name $decks {
            dict set logs $name [spice::wait $run]
        }
        if {$mine} {
            set comparator [measure::figures [dict get $logs strongarm] {offset_lo_mv offset_hi_mv}]
            converter::keep $shared $comparator
        }
    } finally {
        if {$mine} {
            file delete $shared.lock
        }
    }
    if {!$mine} {
        set comparator [converter::kept_comparator $root $folder $header $netlist $shared]
    }
    set sha [measure::figures [dict get $logs sha] {gain_error_pct offset_mv}]
    lassign [converter::sha_tracking [dict get $logs sha_sine]] tracking tracking_report
    lassign [converter::held_noise [dict get $logs noise]] noise noise_report
    set parameters [dict create \
            g1         [dict get $chain ra1 cubic_g] \
            g2         [dict get $chain ra2 cubic_g] \
            r1         [dict get $chain ra1 cubic_r] \
            r2         [dict get $chain ra2 cubic_r] \
            off1       [dict get $chain ra1 cubic_offset] \
            off2       [dict get $chain ra2 cubic_offset] \
            cubic1     [dict get $chain ra1 cubic] \
            cubic2     [dict get $chain ra2 cubic] \
            vos1       [expr {[dict get $comparator offset_lo_mv] * 1e-3}] \
            vos2       [expr {[dict get $comparator offset_lo_mv] * 1e-3}] \
            vos1_fresh [expr {[dict get $comparator offset_hi_mv] * 1e-3}] \
            comp_noise $comparator_noise \
            sha_gain   [expr {1.0 - [dict get $sha gain_error_pct] / 100.0}] \
            sha_offset [expr {[dict get $sha offset_mv] * 1e-3}] \
            sha_cubic  [dict get $tracking cubic] \
            noise      $noise]
    set cubic_report {}
    foreach amplifier {1 2} {
        set fit [dict get $chain ra$amplifier]
        lappend cubic_report \
            [format "chain_cubic%d     = %.5f" $amplifier [dict get $fit cubic]] \
            [format "chain_cubic_fit%d_pct = %.4f" $amplifier [expr {100.0 * [dict get $fit cubic_worst] / 0.4}]]
    }
    return [dict create parameters $parameters \
            report [concat [dict get $chain report] $cubic_report $tracking_report $noise_report] \
            cpu_s [dict get $chain cpu_s]]
}

# The comparator figures that the other mode's bench made at this corner,
# waited for while it runs them. Where that bench has gone without them,
# the deck runs here.
proc converter::kept_comparator {root folder header netlist store} {
    if {[store::claim $store $store.lock]} {
        try {
            set log [spice::run $folder block_strongarm \
                    [converter::block_deck $root $header $netlist strongarm fast]]
            set figures [measure::figures $log {offset_lo_mv offset_hi_mv}]
            converter::keep $store $figures
        } finally {
            file delete $store.lock
        }
        return $figures
    }
    set figures [converter::read_file $store]
    if {[catch {dict get $figures offset_lo_mv} low] || [catch {dict get $figures offset_hi_mv} high]
            || ![string is double -strict $low] || ![string is double -strict $high]} {
        error "garbled comparator figures in $store"
    }
    return $figures
}

# The SHA holds twelve samples of a full-scale sine at the model's record
# frequency. The fit's third-order term, in-phase and quadrature together,
# becomes the model's sha_cubic.
proc converter::sha_tracking {log} {
    set names {sine_amp_v sine_freq_hz sine_phase}
    for {set k 1} {$k <= 12} {incr k} {
        lappend names ts$k vh$k
    }
    set figures [measure::figures $log $names]
    set samples {}
    for {set k 1} {$k <= 12} {incr k} {
        lappend samples [list [dict get $figures ts$k] [dict get $figures vh$k]]
    }
    set fit [chain::tracking_fit $samples [dict get $figures sine_amp_v] \
            [dict get $figures sine_freq_hz] [dict get $figures sine_phase]]
    if {[catch {spice::cpu_of $log} cpu]} {
        error "SHA sine log: $cpu"
    }
    set report [list \
        [format "sha_sine_mhz      = %.4f" [expr {[dict get $figures sine_freq_hz] / 1e6}]] \
        [format "sha_gain_sine     = %.5f" [dict get $fit gain]] \
        [format "sha_delay_ps      = %.1f" [expr {[dict get $fit delay_s] * 1e12}]] \
        [format "sha_cubic_fit     = %.5f" [dict get $fit cubic]] \
        [format "sha_cubic_inphase = %.5f" [dict get $fit cubic_inphase]] \
        [format "sha_hd3_db        = %.1f" [expr {20 * log10(max(1e-12,
                abs([dict get $fit cubic]) * [dict get $figures sine_amp_v] ** 2 / 4))}]] \
        [format "sha_fit_uv        = %.1f" [expr {[dict get $fit worst] * 1e6}]] \
        [format "sha_sine_cpu_s    = %.1f" $cpu]]
    return [list $fit $report]
}

# The model draws one noise figure at every sampling instant, so it takes
# the worst instant: RA2 holding RA1's output, RA1 holding the SHA's, or
# the SHA holding the input. Each sums the driving stage's noise onto the
# capacitor and the capacitor's own noise while it samples. Noise is in
# volts, differential rms.
proc converter::held_noise {log} {
    set figures [measure::figures $log {noise_ra_amplify_uv noise_ra_sample_uv
            noise_sha_hold_uv noise_sha_track_uv}]
    dict with figures {}
    set from_ra  [expr {hypot($noise_ra_amplify_uv, $noise_ra_sample_uv)}]
    set from_sha [expr {hypot($noise_sha_hold_uv, $noise_ra_sample_uv)}]
    set worst [expr {max($from_ra, $from_sha, $noise_sha_track_uv)}]
    set report [list \
        [format "noise_ra_held_uv  = %.1f" $from_ra] \
        [format "noise_sha_held_uv = %.1f" $from_sha] \
        [format "noise_input_uv    = %.1f" $noise_sha_track_uv]]
    return [list [expr {$worst * 1e-6}] $report]
}

# ----------------------------------------------------------------------------
# Residue chain on transistors
# ----------------------------------------------------------------------------
# The analog core converts three inputs across full scale with the engine's
# own control pattern, so each amplifier is fed from the SHA, the
# calibration input and the other amplifier, with the history of a real
# conversion. Every residue that an amplifier holds on its Cs is read, each
# amplifier's output against its input is fitted with one straight line for
# each sign of d, and the fit residual covers memory and amplitude alike.

proc converter::residue_chain {root folder header netlist mode vdd vddd} {
    set period [converter::period $mode]
    set levels {-0.31 0.04 0.34}
    set calibration [converter::gaussian_dither [llength $levels] $converter::dither_seed]
    set q_code [expr {int(round(16.0 / 30.0 * 65536))}]
    set stop [expr {[converter::track_start $mode [expr {[llength $levels] - 1}]] + 11 * $period}]
    set probes [list xdut.xcore.p1e xdut.xcore.p2e xdut.xcore.ra1_sel_loop]
    foreach amplifier {xra1 xra2} {
        foreach node {bsp bsn xp xn} {
            lappend probes xdut.xcore.$amplifier.$node
        }
    }
    set place [file join $folder chain]
    file mkdir $place
    set deck [converter::deck $root $place $header $netlist $mode $vdd $vddd $q_code \
            $levels $calibration $stop $probes "" 0]
    set log [spice::run $place chain $deck]
    set columns [measure::read_columns [file join $place waves.txt]]

    # RA1 holds at the fall of P1E, RA2 at the fall of P2E
    set times [dict get $columns time]
    set half [expr {$vddd / 2}]
    set from [expr {[converter::track_start $mode 0] + $period}]
    set events {}
    foreach {amplifier phase} {1 p1e 2 p2e} {
        set instants {}
        foreach pulse [measure::pulses $times [dict get $columns v(xdut.xcore.$phase)] $half] {
            if {[lindex $pulse 1] > $from} {
                lappend instants [lindex $pulse 1]
            }
        }
        set values [chain::held $columns xdut.xcore.xra$amplifier $instants]
        foreach moment $instants value $values {
            set continues 1
            if {$amplifier == 1} {
                set select [measure::level_at $times [dict get $columns v(xdut.xcore.ra1_sel_loop)] $moment]
                set continues [expr {$select > $half}]
            }
            lappend events [list $moment $amplifier $value $continues]
        }
    }
    lassign [chain::pairs $events] pairs1 pairs2
    set result [dict create ra1 [chain::fit $pairs1] ra2 [chain::fit $pairs2]]

    if {[catch {spice::cpu_of $log} cpu]} {
        error "residue chain log: $cpu"
    }
    dict set result cpu_s $cpu
    set report {}
    foreach amplifier {1 2} {
        set fit [dict get $result ra$amplifier]
        lappend report \
            [format "chain_g%d         = %.6f" $amplifier [dict get $fit g]] \
            [format "chain_r%d_per_g%d  = %.6f" $amplifier $amplifier [expr {[dict get $fit r] / [dict get $fit g]}]] \
            [format "chain_offset%d_mv = %.4f" $amplifier [expr {[dict get $fit offset] * 1e3}]] \
            [format "chain_fit%d_pct   = %.4f" $amplifier [expr {100.0 * [dict get $fit worst] / 0.4}]] \
            [format "chain_pairs%d     = %d" $amplifier [dict get $fit count]]
    }
    set g1 [dict get $result ra1 g]
    set g2 [dict get $result ra2 g]
    set k1 [expr {[dict get $result ra1 r] / $g1}]
    set k2 [expr {[dict get $result ra2 r] / $g2}]
    lappend report \
        [format "chain_g_split_pct = %.4f" [expr {200.0 * ($g1 - $g2) / ($g1 + $g2)}]] \
        [format "chain_r_split_pct = %.4f" [expr {200.0 * ($k1 - $k2) / ($k1 + $k2)}]]
    dict set result report $report
    return $result
}

# Decks that include project files by relative path run from the bench's own
# folder, so those paths are made absolute.
# Replaces a deck's own default, which must stand exactly once, so that a
# changed deck stops the bench instead of running with the default.
proc converter::replace_once {text from to what} {
    set first [string first $from $text]
    if {$first < 0 || $first != [string last $from $text]} {
        error "$what does not hold '$from' exactly once"
    }
    return [string map [list $from $to] $text]
}

proc converter::localised {root text} {
    regsub -all {(\.include\s+"?)(\.\./)?(spice|bench)/} $text "\\1$root/\\3/" text
    return $text
}

# ----------------------------------------------------------------------------
# Model and engine
# ----------------------------------------------------------------------------

proc converter::model_run {root folder mode parameters options} {
    set options [list -mode $mode -build [file join $folder model] {*}$options]
    dict for {name value} $parameters {
        lappend options -$name $value
    }
    if {[catch {exec tclsh [file join $root scripts model_run.tcl] {*}$options 2>@1} output]} {
        error "model run failed: $output"
    }
    return $output
}

proc converter::model_codes {root folder mode parameters inputs} {
    set codes {}
    foreach volts $inputs {
        lappend codes [measure::ideal_code $volts]
    }
    set output [converter::model_run $root $folder $mode $parameters [list -codes $codes]]
    set names [list q q_code]
    foreach code $codes {
        lappend names code_$code uncal_$code
    }
    set figures [measure::figures $output $names]
    set calibrated {}
    set uncalibrated {}
    foreach code $codes {
        lappend calibrated [dict get $figures code_$code]
        lappend uncalibrated [dict get $figures uncal_$code]
    }
    return [dict create q [dict get $figures q] q_code [dict get $figures q_code] \
            codes $calibrated uncalibrated $uncalibrated]
}

# ----------------------------------------------------------------------------
# Supplies and clock
# ----------------------------------------------------------------------------
# Shared by the whole-converter deck and the analog core deck. The supplies
# ramp over 10 ns from zero (uic), and the clock source drives a kit
# inverter through 50 ohm, so the source is the inverse of CLK.

proc converter::supply_lines {vdd vddd} {
    return [list "" "* supplies, references and bias" \
        "vdda    vdda  0 [converter::ramp_pwl $vdd]" \
        "vddd    vddd  0 [converter::ramp_pwl $vddd]" \
        "vrefp   refp_source 0 0.8" "rrefp   refp_source refp 100" \
        "vrefn   refn_source 0 0.4" "rrefn   refn_source refn 100" \
        "vvcm    vcm_source  0 0.6" "rvcm    vcm_source  vcm  100" \
        "ibias   ibias 0 10u" "rbias   ibias 0 1meg" "cbias   ibias 0 0.5p"]
}

# The supply ramp is drawn in ten straight pieces. Their corners hold the
# time step to a fraction of a nanosecond while the devices turn on; one
# straight ramp under the 2 ns step of slow mode stopped the chain deck at
# ss_1p08V_m40C with "timestep too small" 5.7 ns into the ramp.
proc converter::ramp_pwl {volts} {
    set points {}
    for {set piece 0} {$piece <= 10} {incr piece} {
        lappend points [format %.4g [expr {$converter::ramp * $piece / 10.0}]] \
                [format %.6g [expr {$volts * $piece / 10.0}]]
    }
    return "pwl([join $points " "])"
}

proc converter::clock_lines {mode vddd} {
    set period [converter::period $mode]
    set high [expr {$period / 2 - 100e-12}]
    set start [converter::clock_start]
    return [list "" "* clock through a kit inverter, 50 ohm source" \
        "vclk    clk_source 0 pulse($vddd 0 [expr {$start + $period / 2 - 50e-12}] 50p 50p $high $period)" \
        "rclk    clk_source clk_drive 50" \
        "xclk    clk clk_drive vddd 0 sg13g2_inv_4"]
}

# ----------------------------------------------------------------------------
# Whole-converter deck
# ----------------------------------------------------------------------------
# The clock source drives a kit inverter through 50 ohm, so the source is the
# inverse of CLK. Times count from the clock's start, after the supply ramp
# and the analog start-up. CLK rises first half a period later, RST_N is
# released at 2.4 periods, and the first track phase starts on the rising
# edge at 4.5 periods; a sample period is 6 master cycles.

proc converter::clock_start {} {
    variable ramp
    variable startup
    return [expr {$ramp + $startup}]
}

# The engine's first track phase starts with cycle 4, one every 6 cycles
proc converter::track_start {mode sample} {
    return [converter::cycle_start $mode [expr {4 + 6 * $sample}]]
}

proc converter::gaussian_dither {count seed} {
    expr {srand($seed)}
    set sigma 3.125e-3
    set values {}
    while {[llength $values] < $count} {
        set u1 [expr {max(rand(), 1e-12)}]
        set u2 [expr {rand()}]
        set value [expr {$sigma * sqrt(-2.0 * log($u1)) * cos(6.283185307179586 * $u2)}]
        lappend values [expr {max(-2.5 * $sigma, min(2.5 * $sigma, $value))}]
    }
    return $values
}

# A held differential level for each sample, changed half a sample period
# away from its track phase, with 1 ns edges.
proc converter::sample_pwl {mode levels sign} {
    set period [converter::period $mode]
    set points [list 0 [expr {0.6 + $sign * [lindex $levels 0] / 2.0}]]
    for {set sample 1} {$sample < [llength $levels]} {incr sample} {
        set edge [expr {[converter::track_start $mode $sample] - 3 * $period}]
        set before [expr {0.6 + $sign * [lindex $levels [expr {$sample - 1}]] / 2.0}]
        set after [expr {0.6 + $sign * [lindex $levels $sample] / 2.0}]
        lappend points [format %.4e $edge] $before [format %.4e [expr {$edge + 1e-9}]] $after
    }
    return "pwl([join $points " "])"
}

proc converter::deck {root folder header netlist mode vdd vddd q_code levels calibration stop probes
        {options ""} {linearize 1} {raw_probes ""}} {
    set period [converter::period $mode]
    set slow [expr {$mode eq "slow" ? $vddd : 0}]
    set vvp [file join $folder engine_cosim.vvp]
    file delete $vvp
    file link -symbolic $vvp [file join $root build rtl engine_cosim.vvp]

    set engine [converter::read_file [file join $root spice engine.spice]]
    set engine [string map [list build/rtl/engine_cosim.vvp ./engine_cosim.vvp] $engine]
    set engine [converter::replace_once $engine "bridge_delay=0" \
            "bridge_delay=$converter::bridge_delay" spice/engine.spice]

    set lines [list "* amendgain_adc whole converter, $mode mode"]
    foreach file [list $header $netlist] {
        lappend lines ".include \"$file\""
    }
    # The simulator setting is the configuration's, from the kit header. A
    # study of settings gives its own .option line here.
    if {$options ne ""} {
        lappend lines $options
    }
    foreach level {sha resamp core amendgain_adc} {
        lappend lines ".include \"[file join $root spice $level.spice]\""
    }
    lappend lines $engine

    # The operating point of the whole converter does not converge, so the
    # run starts from zero with the supplies ramping over 10 ns (uic).
    lappend lines {*}[converter::supply_lines $vdd $vddd] {*}[converter::clock_lines $mode $vddd]
    set start [converter::clock_start]

    lappend lines "" "* control pins" \
        "vrst    rst_n 0 pwl(0 0 [expr {$start + 2.4 * $period}] 0 [expr {$start + 2.4 * $period + 100e-12}] $vddd)" \
        "vslow   slow  0 $slow" \
        "vload   g_load 0 pwl(0 $vddd [expr {$start + 12 * $period}] $vddd [expr {$start + 12 * $period + 100e-12}] 0)"
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend lines "vg$bit g_in$bit 0 [expr {($q_code >> $bit) & 1 ? $vddd : 0}]"
    }

    lappend lines "" "* signal and calibration inputs, 100 ohm a side" \
        "vinp    inp_source 0 [converter::sample_pwl $mode $levels 1]" \
        "vinn    inn_source 0 [converter::sample_pwl $mode $levels -1]" \
        "rinp    inp_source inp 100" "rinn    inn_source inn 100" \
        "vcalp   calp_source 0 [converter::sample_pwl $mode $calibration 1]" \
        "vcaln   caln_source 0 [converter::sample_pwl $mode $calibration -1]" \
        "rcalp   calp_source calp 100" "rcaln   caln_source caln 100"

    set outputs {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend outputs dout$bit
        lappend lines "cout$bit dout$bit 0 20f"
    }
    lappend lines "cvalid  dvalid 0 20f"

    lappend lines "" "xdut vdda 0 vddd inp inn calp caln refp refn vcm ibias clk slow rst_n g_load" \
        "+ [join [lmap bit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat g_in $bit}] " "]" \
        "+ [join $outputs " "] dvalid amendgain_adc"

    set from [converter::track_start $mode $converter::lead_samples]
    set to [expr {min($stop, [converter::track_start $mode [expr {[llength $levels] - 1}]])}]
    # The analysis is started from the control block alone. A .tran card as
    # well would run the converter twice in batch mode, and the second run
    # finds the co-simulation already spent. ngspice runs one thread, since
    # the runs share the cores and a second thread costs CPU time for little.
    set vectors [join [lmap name $probes {string cat v( $name )}] " "]
    set raw [join [lmap name $raw_probes {string cat v( $name )}] " "]
    lappend lines "" ".control" "set num_threads=1" "set xtrtol=$converter::trtol" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "save $vectors $raw i(vdda)" \
        "tran [expr {$period / 50}] $stop uic" \
        "rusage all" \
        "meas tran idda avg i(vdda) from=$from to=$to"
    # Edges near a phase edge need the simulator's own time points
    if {$raw ne ""} {
        lappend lines "wrdata [file join $folder controls.txt] $raw"
    }
    if {$linearize} {
        lappend lines "linearize $vectors"
    }
    lappend lines "wrdata [file join $folder waves.txt] $vectors" \
        ".endc" ".end"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Codes from the transistors
# ----------------------------------------------------------------------------
# Each DVALID pulse belongs to the sample whose track phase started exactly
# the engine's latency earlier. The TRACK waveform confirms that pulse, so a
# shifted schedule stops the bench instead of pairing codes with the wrong
# inputs.

proc converter::transistor_codes {root folder header netlist mode vdd vddd q inputs} {
    variable lead_samples
    set period [converter::period $mode]
    set q_code [expr {int(round($q * 65536))}]

    set levels [lrepeat $lead_samples 0.0]
    lappend levels {*}$inputs 0.0
    set calibration [converter::gaussian_dither [llength $levels] $converter::dither_seed]
    set stop [expr {[converter::track_start $mode [expr {[llength $levels] - 2}]] \
            + ($converter::latency + 3) * $period}]

    set probes [list dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 xdut.track]
    set raw_probes {xdut.xcore.p1 xdut.xcore.p2}
    foreach {control phase} $converter::controls {
        lappend raw_probes xdut.xcore.xdrivers.$control
    }
    set deck [converter::deck $root $folder $header $netlist $mode $vdd $vddd $q_code $levels \
            $calibration $stop $probes "" 1 $raw_probes]
    set log [spice::run $folder converter $deck]

    if {[catch {spice::cpu_of $log} cpu]} {
        error "converter log: $cpu"
    }
    set current [dict get [measure::figures $log {idda}] idda]

    set columns [measure::read_columns [file join $folder waves.txt]]
    set times [dict get $columns time]
    set valid [measure::pulses $times [dict get $columns v(dvalid)] [expr {$vddd / 2}]]
    set tracks [measure::pulses $times [dict get $columns v(xdut.track)] [expr {$vddd / 2}]]

    set indices [converter::indices $lead_samples [llength $inputs]]
    set starts [lmap index $indices {converter::track_start $mode $index}]
    set strobes [measure::pair_strobes $tracks $valid $starts $period $converter::latency]
    set codes {}
    foreach middle $strobes {
        set bits {}
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend bits [measure::level_at $times [dict get $columns v(dout$bit)] $middle]
        }
        lappend codes [measure::decode_bits $bits $vddd]
    }
    set margins [converter::control_margins [file join $folder controls.txt] $vddd \
            [converter::track_start $mode 0]]
    return [dict create codes $codes power_mw [expr {-$current * $vdd * 1e3}] cpu_s $cpu \
            margins $margins]
}

# Worst margin of each engine control at the drivers against the phase that
# it gates, in seconds, from the first track phase on. Reset and the first
# slot's set-up move the controls while the phases start, so they are left
# out.
proc converter::control_margins {path vddd from} {
    set columns [measure::read_columns $path]
    set times [dict get $columns time]
    set half [expr {$vddd / 2}]
    set margins [dict create]
    foreach {control phase} $converter::controls {
        set pulses {}
        foreach pulse [measure::pulses $times [dict get $columns v(xdut.xcore.$phase)] $half] {
            if {[lindex $pulse 1] > $from} {
                lappend pulses $pulse
            }
        }
        set edges {}
        foreach edge [measure::edges $times [dict get $columns v(xdut.xcore.xdrivers.$control)] $half] {
            if {$edge > $from} {
                lappend edges $edge
            }
        }
        if {[catch {measure::phase_margin $edges $pulses} margin]} {
            error "$control against $phase: $margin"
        }
        dict set margins $control $margin
    }
    return $margins
}

proc converter::indices {first count} {
    set found {}
    for {set index $first} {$index < $first + $count} {incr index} {
        lappend found $index
    }
    return $found
}

# ----------------------------------------------------------------------------
# Analog core deck
# ----------------------------------------------------------------------------
# The core alone (bias, phases, drivers, SHA, both amplifiers and their
# comparators), with the engine's five controls replayed from a schedule
# instead of the co-simulated engine. Cycle k starts with the rising CLK
# edge at cycle_start k, P1 first. As the engine does, SEL_SHA, SEL_CAL and
# TRACK for cycle k move at the falling edge of cycle k-1, and FORCE and FD0
# at the rising edge of cycle k, each 50 ps after the edge with 50 ps
# transitions. The schedule is a list of cycles, each {sha cal track force
# fd0} in 0 and 1.

proc converter::cycle_start {mode cycle} {
    set period [converter::period $mode]
    return [expr {[converter::clock_start] + ($cycle + 0.5) * $period}]
}

proc converter::control_pwl {mode schedule column vddd} {
    set period [converter::period $mode]
    set first [lindex $schedule 0 $column]
    if {$first ni {0 1}} {
        error "schedule cycle 0 has '$first' for control $column"
    }
    set points [list 0 [expr {$first * $vddd}]]
    set previous $first
    for {set cycle 1} {$cycle < [llength $schedule]} {incr cycle} {
        set entry [lindex $schedule $cycle]
        if {[llength $entry] != 5} {
            error "schedule cycle $cycle needs five controls: '$entry'"
        }
        set value [lindex $entry $column]
        if {$value ni {0 1}} {
            error "schedule cycle $cycle has '$value' for control $column"
        }
        if {$value == $previous} {
            continue
        }
        # P1 controls pass the drivers' latch in the P2 before their cycle
        set edge [converter::cycle_start $mode $cycle]
        if {$column < 3} {
            set edge [expr {$edge - $period / 2}]
        }
        set from [expr {$edge + 50e-12}]
        lappend points [format %.5e $from] [expr {$previous * $vddd}] \
                [format %.5e [expr {$from + 50e-12}]] [expr {$value * $vddd}]
        set previous $value
    }
    return "pwl([join $points " "])"
}

# A level for each cycle in which the schedule tracks (signal) or selects
# the calibration input (calibration). Each level after the first is set in
# the middle of the P2 of the cycle that used the one before, while the SHA
# holds and RA1 amplifies, with 1 ns edges.
proc converter::schedule_pwl {mode schedule column levels sign} {
    set period [converter::period $mode]
    set cycles [lsearch -all -exact [lmap entry $schedule {lindex $entry $column}] 1]
    if {[llength $cycles] != [llength $levels]} {
        error "[llength $levels] levels for [llength $cycles] scheduled cycles"
    }
    set volts [lmap level $levels {format %.6g [expr {0.6 + $sign * $level / 2.0}]}]
    set points [list 0 [lindex $volts 0]]
    for {set index 1} {$index < [llength $cycles]} {incr index} {
        set previous [lindex $cycles [expr {$index - 1}]]
        set edge [expr {[converter::cycle_start $mode $previous] + 0.75 * $period}]
        lappend points [format %.5e $edge] [lindex $volts [expr {$index - 1}]] \
                [format %.5e [expr {$edge + 1e-9}]] [lindex $volts $index]
    }
    return "pwl([join $points " "])"
}

proc converter::core_deck {root header netlist mode vdd vddd schedule levels calibration stop
        waves probes} {
    set slow [expr {$mode eq "slow" ? $vddd : 0}]
    set lines [list "* amendgain_adc analog core, $mode mode"]
    foreach file [list $header $netlist] {
        lappend lines ".include \"$file\""
    }
    foreach level {sha resamp core} {
        lappend lines ".include \"[file join $root spice $level.spice]\""
    }
    lappend lines {*}[converter::supply_lines $vdd $vddd] {*}[converter::clock_lines $mode $vddd]

    lappend lines "" "* engine controls from the schedule" "vslow   slow_bias 0 $slow"
    foreach name {sel_sha sel_cal track force fd0} column {0 1 2 3 4} {
        lappend lines [format "%-7s %s 0 %s" v$name $name \
                [converter::control_pwl $mode $schedule $column $vddd]]
    }

    lappend lines "" "* signal and calibration inputs, 100 ohm a side" \
        "vinp    inp_source 0 [converter::schedule_pwl $mode $schedule 2 $levels 1]" \
        "vinn    inn_source 0 [converter::schedule_pwl $mode $schedule 2 $levels -1]" \
        "rinp    inp_source inp 100" "rinn    inn_source inn 100" \
        "vcalp   calp_source 0 [converter::schedule_pwl $mode $schedule 1 $calibration 1]" \
        "vcaln   caln_source 0 [converter::schedule_pwl $mode $schedule 1 $calibration -1]" \
        "rcalp   calp_source calp 100" "rcaln   caln_source caln 100"

    lappend lines "" "xdut vdda 0 vddd inp inn calp caln refp refn vcm ibias clk" \
        "+ slow_bias sel_sha sel_cal track force fd0 comp1 comp2 core"

    set period [converter::period $mode]
    set vectors [join [lmap name $probes {string cat v( $name )}] " "]
    lappend lines "" ".control" "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "save $vectors" \
        "tran [expr {$period / 50}] $stop uic" \
        "rusage all" \
        "wrdata $waves $vectors" \
        ".endc" ".end"
    return [join $lines \n]
}
