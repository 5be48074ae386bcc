# ============================================================================
# blocks_test.tcl -- digest and store of the shared block figures
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts chain.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts converter.tcl]
source [file join $root tests lib check.tcl]

set cases [file join $root tests cases blocks]
set header [file join $cases header.spice]

# Digest
set dc     [converter::digest $root $header [file join $cases cells_dc.spice] fast 1.2 1.2]
set model  [converter::digest $root $header [file join $cases cells_model.spice] fast 1.2 1.2]
set slow   [converter::digest $root $header [file join $cases cells_dc.spice] slow 1.2 1.2]
set supply [converter::digest $root $header [file join $cases cells_dc.spice] fast 1.08 1.08]
set cells  [converter::digest $root $header [file join $cases cells_changed.spice] fast 1.2 1.2]
check digest_form        {[regexp {^[0-9a-f]{40}$} $dc]}
check digest_bench_name  {$dc eq $model}
check digest_mode        {$dc ne $slow}
check digest_supply      {$dc ne $supply}
check digest_cells       {$dc ne $cells}
fails_with digest_missing {cannot read*} {
    converter::digest $root $header [file join $cases no_such.spice] fast 1.2 1.2
}

# The comparator's digest leaves the mode out and keeps the corner and cells
set shared        [converter::comparator_digest $root $header [file join $cases cells_dc.spice] 1.2 1.2]
set shared_model  [converter::comparator_digest $root $header [file join $cases cells_model.spice] 1.2 1.2]
set shared_supply [converter::comparator_digest $root $header [file join $cases cells_dc.spice] 1.08 1.08]
set shared_cells  [converter::comparator_digest $root $header [file join $cases cells_changed.spice] 1.2 1.2]
check comparator_digest_form   {[regexp {^[0-9a-f]{40}$} $shared] && $shared ne $dc && $shared ne $slow}
check comparator_digest_bench  {$shared eq $shared_model}
check comparator_digest_supply {$shared ne $shared_supply}
check comparator_digest_cells  {$shared ne $shared_cells}

# Block decks: slow mode runs the SHA decks at quarter bias and 100 ns, the
# comparator deck as it stands
set cells_dc [file join $cases cells_dc.spice]
foreach name {sha sha_sine} {
    set fast_deck [converter::block_deck $root $header $cells_dc $name fast]
    set slow_deck [converter::block_deck $root $header $cells_dc $name slow]
    check ${name}_deck_fast {[string first ".param quarter=0" $fast_deck] > 0 && [string first ".param per=25n" $fast_deck] > 0}
    check ${name}_deck_slow {[string first ".param quarter=1" $slow_deck] > 0 && [string first ".param per=100n" $slow_deck] > 0}
}
check strongarm_deck_modes {[converter::block_deck $root $header $cells_dc strongarm fast] eq \
        [converter::block_deck $root $header $cells_dc strongarm slow]}
check block_deck_one_thread {[string first "set num_threads=1" [converter::block_deck $root $header $cells_dc sha fast]] > 0}

# Noise of the worst sampling instant, from the noise deck's figures
proc noise_log {amplify sample hold track} {
    return "noise_ra_amplify_uv = $amplify\nnoise_ra_sample_uv = $sample\nnoise_sha_hold_uv = $hold\nnoise_sha_track_uv = $track\n"
}
check noise_ra_worst    {abs([lindex [converter::held_noise [noise_log 400 300 100 200]] 0] - 500e-6) < 1e-12}
check noise_sha_worst   {abs([lindex [converter::held_noise [noise_log 100 300 400 200]] 0] - 500e-6) < 1e-12}
check noise_track_worst {abs([lindex [converter::held_noise [noise_log 30 40 30 60]] 0] - 60e-6) < 1e-12}
check noise_report      {[llength [lindex [converter::held_noise [noise_log 400 300 100 200]] 1]] == 3}
fails_with noise_missing {no figure 'noise_sha_track_uv'*} {
    converter::held_noise "noise_ra_amplify_uv = 1\nnoise_ra_sample_uv = 1\nnoise_sha_hold_uv = 1\n"
}
fails_with noise_garbled {no figure 'noise_ra_sample_uv'*} {
    converter::held_noise [noise_log 400 x 100 200]
}

# A deck's default is replaced only where it stands exactly once
check replace_once {[converter::replace_once "a\n.param quarter=0\nb" ".param quarter=0" ".param quarter=1" deck] eq "a\n.param quarter=1\nb"}
fails_with replace_missing {*does not hold*} {converter::replace_once "a\nb" ".param quarter=0" x deck}
fails_with replace_twice   {*does not hold*} {converter::replace_once "q=0 q=0" "q=0" x deck}
check replace_noise_deck {[string first ".param quarter=1" [converter::replace_once \
        [spice::bench_body [file join $root bench noise.sp]] ".param quarter=0" ".param quarter=1" noise]] > 0}

# Slow mode of the SHA sine deck: quarter bias and the 100 ns clock
set sine [spice::bench_body [file join $root bench sha_sine.sp]]
set sine [converter::replace_once $sine ".param quarter=0" ".param quarter=1" sha_sine]
set sine [converter::replace_once $sine ".param per=25n" ".param per=100n" sha_sine]
check sine_slow_deck {[string first ".param quarter=1" $sine] > 0 && [string first ".param per=100n" $sine] > 0}

# SHA tracking from the sine deck's figures: held = v - 0.02 v^3
proc sine_log {cubic {drop ""}} {
    set pi [expr {acos(-1)}]
    set text "sine_amp_v = 0.38\nsine_freq_hz = 2.9e6\nsine_phase = -2.0\n"
    for {set k 1} {$k <= 12} {incr k} {
        set time [expr {12.5e-9 + ($k + 0.5) * 25e-9}]
        set in [expr {0.38 * sin(2 * $pi * 2.9e6 * $time - 2.0)}]
        if {"ts$k" ne $drop} {
            append text "ts$k = $time\n"
        }
        append text "vh$k = [expr {$in + $cubic * $in ** 3}]\n"
    }
    return "${text}Total analysis time (seconds) = 52.1\nngspice CPU time (seconds) = 49.9\n"
}
lassign [converter::sha_tracking [sine_log -0.02]] fit report
check sine_cubic   {abs([dict get $fit cubic] + 0.02) < 1e-6}
check sine_report  {[lsearch -glob $report "sha_sine_cpu_s*49.9"] >= 0 && [lsearch -glob $report "sha_cubic_fit *-0.02000"] >= 0}
fails_with sine_missing {no figure 'ts7'*} {converter::sha_tracking [sine_log 0.0 ts7]}
fails_with sine_no_time {*no CPU time*} {
    converter::sha_tracking [string map {"ngspice CPU" "ngspice"} [sine_log 0.0]]
}

# Store: a kept file is read back, a garbled one stops the bench
set scratch [file join $root build tests blocks]
file delete -force $scratch
file mkdir [file join $scratch build blocks]
file copy [file join $root scripts] [file join $root spice] [file join $root rtl] $scratch
file mkdir [file join $scratch bench]
foreach deck {strongarm.sp sha.sp sha_sine.sp noise.sp} {
    file copy [file join $root bench $deck] [file join $scratch bench]
}
set store [file join $scratch build blocks [converter::digest $scratch $header \
        [file join $cases cells_dc.spice] fast 1.2 1.2].txt]
set channel [open $store w]
puts $channel [dict create parameters {g1 1.84 g2 1.83} report {{chain_g1 = 1.84}}]
close $channel
set kept [converter::block_parameters $scratch $scratch $header [file join $cases cells_dc.spice] fast 1.2 1.2]
check store_read         {[dict get $kept g1] == 1.84 && [dict get $kept g2] == 1.83}

set channel [open $store w]
puts $channel "g1 1.84 g2"
close $channel
fails_with store_garbled {garbled block figures*} {
    converter::block_parameters $scratch $scratch $header [file join $cases cells_dc.spice] fast 1.2 1.2
}

# Store: the first run's figures are kept, without its CPU time
file delete $store
proc converter::run_blocks {args} {
    return [dict create parameters {g1 1.85 g2 1.86} report {{chain_g1 = 1.85}} cpu_s 12.5]
}
set first [converter::block_parameters $scratch $scratch $header [file join $cases cells_dc.spice] fast 1.2 1.2]
set kept [converter::read_file $store]
check store_written      {[dict get $first g1] == 1.85 && [dict get $kept parameters g2] == 1.86}
check store_no_cpu       {![dict exists $kept cpu_s]}
check store_no_partial   {[llength [glob -nocomplain -directory [file dirname $store] *.txt.*]] == 0}

# Locks: a dead holder's lock is taken over, a live holder's store is read
file delete $store
set channel [open $store.lock w]
puts $channel 999999999
close $channel
set taken [converter::block_parameters $scratch $scratch $header [file join $cases cells_dc.spice] fast 1.2 1.2]
check lock_dead_taken    {[dict get $taken g1] == 1.85 && ![file exists $store.lock]}

set channel [open $store.lock w]
puts $channel [pid]
close $channel
check lock_own_alive     {![store::lock_dead $store.lock]}
set read [converter::block_parameters $scratch $scratch $header [file join $cases cells_dc.spice] fast 1.2 1.2]
check lock_store_read    {[dict get $read g2] == 1.86}
file delete $store.lock

# A claim that does not wait: kept, mine or busy
set probe [file join $scratch build blocks probe.txt]
file delete $probe $probe.lock
check try_claim_mine   {[store::try_claim $probe $probe.lock] eq "mine" && [string trim [converter::read_file $probe.lock]] == [pid]}
check try_claim_busy   {[store::try_claim $probe $probe.lock] eq "busy"}
set channel [open $probe.lock w]
puts $channel 999999999
close $channel
check try_claim_dead   {[store::try_claim $probe $probe.lock] eq "mine"}
converter::keep $probe {offset_lo_mv 0.25 offset_hi_mv -0.5}
check try_claim_kept   {[store::try_claim $probe $probe.lock] eq "kept"}
file delete $probe.lock

# Comparator figures made by the other mode's bench, and garbled ones
set figures [converter::kept_comparator $scratch $scratch $header $cells_dc $probe]
check comparator_kept  {[dict get $figures offset_lo_mv] == 0.25 && [dict get $figures offset_hi_mv] == -0.5}
converter::keep $probe {offset_lo_mv 0.25}
fails_with comparator_missing {garbled comparator figures*} {
    converter::kept_comparator $scratch $scratch $header $cells_dc $probe
}
converter::keep $probe {offset_lo_mv 0.25 offset_hi_mv x}
fails_with comparator_garbled {garbled comparator figures*} {
    converter::kept_comparator $scratch $scratch $header $cells_dc $probe
}
file delete $probe

# A failed run leaves no lock behind
file delete $store
proc converter::run_blocks {args} {
    error "block run failed"
}
fails_with lock_failed_run {block run failed} {
    converter::block_parameters $scratch $scratch $header [file join $cases cells_dc.spice] fast 1.2 1.2
}
check lock_released      {![file exists $store.lock] && ![file exists $store]}
file delete -force $scratch
