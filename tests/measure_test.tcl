# ============================================================================
# measure_test.tcl -- known answers for the bench measurements
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] lib check.tcl]

# Ideal transfer
check centre_of_code_16   {abs([measure::centre_voltage 16] + 0.35) < 1e-12}
check centre_of_code_239  {abs([measure::centre_voltage 239] - 0.346875) < 1e-12}
check ideal_code_round    {[measure::ideal_code 0.0015] == 128 && [measure::ideal_code 0.0016] == 129}
check ideal_code_negative {[measure::ideal_code -0.35] == 16}
check ideal_code_clamps   {[measure::ideal_code 0.5] == 255 && [measure::ideal_code -0.5] == 0}
foreach code {16 48 80 112 143 175 207 239} {
    check round_trip_$code {[measure::ideal_code [measure::centre_voltage $code]] == $code}
}
fails centre_rejects_256   {measure::centre_voltage 256}
fails ideal_rejects_text   {measure::ideal_code volts}

# Worst distance, in both orders
check worst_first  {[measure::worst_distance {10 20 30} {12 20 30}] == 2}
check worst_last   {[measure::worst_distance {10 20 30} {10 20 27}] == 3}
check worst_sign   {[measure::worst_distance {10} {11}] == 1 && [measure::worst_distance {11} {10}] == 1}
# A sum gives 5, the first distance 2, a signed maximum 0 in one order
check worst_unequal  {[measure::worst_distance {10 20 30} {12 23 30}] == 3}
check worst_swapped  {[measure::worst_distance {12 23 30} {10 20 30}] == 3}
check worst_reorder  {[measure::worst_distance {30 20 10} {30 23 12}] == 3}
check worst_reorder2 {[measure::worst_distance {23 30 12} {20 30 10}] == 3}
check worst_leading  {[measure::worst_distance {13 20 30} {10 22 31}] == 3}
check worst_mixed    {[measure::worst_distance {10 20} {13 18}] == 3 && [measure::worst_distance {13 18} {10 20}] == 3}
check worst_fraction {abs([measure::worst_distance {1.5 2} {1 3}] - 1.0) < 1e-12}
fails worst_length {measure::worst_distance {1 2} {1}}
fails worst_empty  {measure::worst_distance {} {}}
fails worst_text   {measure::worst_distance {1 x} {1 2}}
fails worst_nan    {measure::worst_distance {1 nan} {1 2}}

# Figures
set text "Circuit: test\nq = 0.5412\ng1 = 1.84e+00 at= 1e-9\nwarning = none\ng1 = 1.85\n"
set values [measure::figures $text {q g1}]
check figures_read    {[dict get $values q] == 0.5412}
check figures_last    {[dict get $values g1] == 1.85}
fails figures_missing {measure::figures $text {g2}}
fails figures_garbled {measure::figures "g2 = 1.8.4" {g2}}

# Bits, least significant first
check bits_one    {[measure::decode_bits {1.2 0 0 0 0 0 0 0} 1.2] == 1}
check bits_msb    {[measure::decode_bits {0 0 0 0 0 0 0 1.19} 1.2] == 128}
check bits_mixed  {[measure::decode_bits {0 1.2 0.01 1.2 0 0 0 0} 1.2] == 10}
check bits_high_low {[measure::decode_bits {1.2 1.2 1.2 1.2 0 0 0 0} 1.2] == 15
                     && [measure::decode_bits {0 0 0 0 1.2 1.2 1.2 1.2} 1.2] == 240}
check bits_edges  {[measure::decode_bits {0.24 0.96 0 0 0 0 0 0} 1.2] == 2}
check bits_slow_supply {[measure::decode_bits {1.08 0 1.08 0 0 0 0 0} 1.08] == 5}
fails_with bits_middle    {*undecided*}        {measure::decode_bits {0.6 0 0 0 0 0 0 0} 1.2}
fails_with bits_short     {*expected 8*}       {measure::decode_bits {0 0 0} 1.2}
fails_with bits_long      {*expected 8*}       {measure::decode_bits {0 0 0 0 0 0 0 0 0} 1.2}
fails_with bits_empty     {*expected 8*}       {measure::decode_bits {} 1.2}
fails_with bits_text      {*not a bit level*}  {measure::decode_bits {0 0 0 high 0 0 0 0} 1.2}
fails_with bits_blank     {*not a bit level*}  {measure::decode_bits {0 0 0 {} 0 0 0 0} 1.2}
fails_with bits_nan       {*not a bit level*}  {measure::decode_bits {0 0 0 nan 0 0 0 0} 1.2}
fails_with bits_millivolt {*outside the rails*} {measure::decode_bits {1200 0 0 0 0 0 0 0} 1.2}
fails_with bits_negative  {*outside the rails*} {measure::decode_bits {0 -0.5 0 0 0 0 0 0} 1.2}
fails_with bits_no_supply {*not a supply*}     {measure::decode_bits {0 0 0 0 0 0 0 0} {}}
fails_with bits_zero_supply {*not a supply*}   {measure::decode_bits {0 0 0 0 0 0 0 0} 0}
fails_with bits_text_supply {*not a supply*}   {measure::decode_bits {0 0 0 0 0 0 0 0} vddd}

# Pulses of a known square wave: high from 10 to 20 and from 30 to 45
set times  {0 9 11 19 21 29 31 44 46 50}
set levels {0 0 1  1  0  0  1  1  0  0}
set found [measure::pulses $times $levels 0.5]
check pulses_count  {[llength $found] == 2}
check pulses_first  {abs([lindex $found 0 0] - 10) < 1e-9 && abs([lindex $found 0 1] - 20) < 1e-9}
check pulses_second {abs([lindex $found 1 0] - 30) < 1e-9 && abs([lindex $found 1 1] - 45) < 1e-9}
set inverted {}
foreach level $levels { lappend inverted [expr {1 - $level}] }
set found [measure::pulses $times $inverted 0.5]
check pulses_inverted {abs([lindex $found 0 0] - 20) < 1e-9 && abs([lindex $found 0 1] - 30) < 1e-9}
check pulses_open_end {[llength [measure::pulses {0 1 2} {0 0 1} 0.5]] == 0}
fails pulses_backwards {measure::pulses {0 2 1} {0 1 0} 0.5}
fails pulses_unequal   {measure::pulses {0 1 2} {0 1} 0.5}
# Edges both ways, and control margins against the phase pulses above
set edges [measure::edges $times $levels 0.5]
check edges_all     {[llength $edges] == 4}
check edges_times   {abs([lindex $edges 0] - 10) < 1e-9 && abs([lindex $edges 1] - 20) < 1e-9 \
        && abs([lindex $edges 3] - 45) < 1e-9}
check edges_open    {[llength [measure::edges {0 1 2} {0 0 1} 0.5]] == 1}
fails edges_backwards {measure::edges {0 2 1} {0 1 0} 0.5}
fails edges_unequal   {measure::edges {0 1 2} {0 1} 0.5}
set phase {{10 20} {30 45}}
# Between pulses, 3 from the fall at 20 and 4 from the rise at 30
check margin_outside {abs([measure::phase_margin {23 26} $phase] - 3) < 1e-12}
check margin_order   {abs([measure::phase_margin {26 23} $phase] - 3) < 1e-12}
# Inside a pulse the margin is negative, and any such edge is the worst
check margin_inside  {abs([measure::phase_margin {25 12} $phase] + 2) < 1e-12}
check margin_inside2 {abs([measure::phase_margin {12 25} $phase] + 2) < 1e-12}
check margin_deeper  {abs([measure::phase_margin {11 36} $phase] + 6) < 1e-12}
check margin_after   {abs([measure::phase_margin {50} $phase] - 5) < 1e-12}
check margin_before  {abs([measure::phase_margin {2} $phase] - 8) < 1e-12}
fails margin_no_edges  {measure::phase_margin {} $phase}
fails margin_no_pulses {measure::phase_margin {25} {}}
fails margin_text      {measure::phase_margin {x} $phase}
check level_middle {abs([measure::level_at {0 10} {0 1} 2.5] - 0.25) < 1e-12}
check level_end    {[measure::level_at {0 10 20} {0 1 3} 20] == 3}
fails level_outside {measure::level_at {0 10} {0 1} 11}

# wrdata columns
set folder [file join [pwd] build tests]
file mkdir $folder
set path [file join $folder columns.txt]
set channel [open $path w]
puts $channel " time v(dvalid) v(dout0)"
puts $channel " 0.000000e+00 0.0 1.2"
puts $channel " 1.000000e-09 1.2 0.0"
close $channel
set columns [measure::read_columns $path]
check columns_names {[dict keys $columns] eq {time v(dvalid) v(dout0)}}
check columns_values {[lindex [dict get $columns v(dvalid)] 1] == 1.2}
set channel [open $path w]
puts $channel " time v(dvalid)"
puts $channel " 0.0 0.0"
puts $channel " 1e-9 1.2 7"
close $channel
fails_with columns_ragged  {*3 values for 2 columns*} {measure::read_columns $path}
fails_with columns_missing {*no waveform file*}    {measure::read_columns [file join $folder none.txt]}

proc write_columns {path lines} {
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}
set good {" time v(dvalid)" " 0.0 0.0" " 1e-9 1.2"}
write_columns $path $good
check columns_required {[llength [dict get [measure::read_columns $path {time v(dvalid)}] time]] == 2}
fails_with columns_no_column {*no column v(xdut.track)*} {measure::read_columns $path {time v(xdut.track)}}
write_columns $path {}
fails_with columns_empty     {*no column names*}  {measure::read_columns $path}
write_columns $path [lrange $good 0 0]
fails_with columns_header    {*fewer than two*}   {measure::read_columns $path}
write_columns $path [lrange $good 0 1]
fails_with columns_one_row   {*fewer than two*}   {measure::read_columns $path}
write_columns $path [lrange $good 1 end]
fails_with columns_no_names  {*numbers where*}    {measure::read_columns $path}
write_columns $path [list " time" {*}[lrange $good 1 end]]
fails_with columns_one_name  {*no column names*}  {measure::read_columns $path}
write_columns $path [list " time v(dvalid) v(dvalid)" " 0 0 0" " 1e-9 1.2 1.2"]
fails_with columns_twice     {*twice*}            {measure::read_columns $path}
write_columns $path [list {*}$good " 2e-9"]
fails_with columns_short_row {*1 values for 2*}   {measure::read_columns $path}
write_columns $path [list {*}$good " 2e-9 1.2e"]
fails_with columns_garbled   {*'1.2e' is no number*} {measure::read_columns $path}
write_columns $path [list {*}$good " 2e-9 nan"]
fails_with columns_nan       {*'nan' is no number*}  {measure::read_columns $path}
write_columns $path [list {*}$good " 2e-9 1.2,0"]
fails_with columns_comma     {*no number*}        {measure::read_columns $path}

# Sampled peak: the difference is 0.1 at t = 1 and -0.3 at t = 3
set times {0 1 2 3 4}
set positive {0.6 0.65 0.6 0.45 0.6}
set negative {0.6 0.55 0.6 0.75 0.6}
lassign [measure::sampled_peak $times $positive $negative {1 3}] peak where
check peak_negative_side {abs($peak - 0.3) < 1e-12 && $where == 3}
lassign [measure::sampled_peak $times $positive $negative {3 1}] peak where
check peak_either_order {abs($peak - 0.3) < 1e-12 && $where == 3}
lassign [measure::sampled_peak $times $negative $positive {1 3}] peak where
check peak_swapped_pair {abs($peak - 0.3) < 1e-12}
lassign [measure::sampled_peak $times $positive $negative {1}] peak where
check peak_single {abs($peak - 0.1) < 1e-12}
# Unequal peaks with the larger first, on the positive side
set positive {0.6 0.8 0.6 0.5 0.6}
set negative {0.6 0.5 0.6 0.7 0.6}
lassign [measure::sampled_peak $times $positive $negative {1 3}] peak where
check peak_larger_first {abs($peak - 0.3) < 1e-12 && $where == 1}
lassign [measure::sampled_peak $times $positive $negative {3 1}] peak where
check peak_larger_last  {abs($peak - 0.3) < 1e-12 && $where == 1}
lassign [measure::sampled_peak $times $negative $positive {3 1}] peak where
check peak_larger_swapped {abs($peak - 0.3) < 1e-12 && $where == 1}
fails peak_no_instants {measure::sampled_peak $times $positive $negative {}}
fails peak_outside     {measure::sampled_peak $times $positive $negative {5}}

# DVALID pairing: five samples a sample period apart, TRACK high from half a
# cycle before each track start to half a cycle after, every output 1 ns
# late as a bridge delay makes it, and the middle three paired
proc schedule {period latency} {
    set starts {}
    set tracks {}
    set valids {}
    foreach index {0 1 2 3 4} {
        set start [expr {(4.5 + 6 * $index) * $period}]
        lappend tracks [list [expr {$start - $period / 2 + 1e-9}] [expr {$start + $period / 2 + 1e-9}]]
        lappend valids [list [expr {$start + $latency * $period + 1e-9}] \
                [expr {$start + ($latency + 1) * $period + 1e-9}]]
        if {$index >= 1 && $index <= 3} {
            lappend starts $start
        }
    }
    return [list $starts $tracks $valids]
}
proc shifted {pulses by} {
    lmap pulse $pulses {lmap moment $pulse {expr {$moment + $by}}}
}
set period 25e-9
set latency 11
lassign [schedule $period $latency] starts tracks valids
if {[catch {measure::pair_strobes $tracks $valids $starts $period $latency} strobes]} {
    puts "FAIL pair_correct: $strobes"
    set strobes {}
}
set right [expr {[llength $strobes] == [llength $starts]}]
foreach start $starts strobe $strobes {
    if {$strobe eq "" || abs($strobe - ($start + 11.5 * $period + 1e-9)) > 1e-15} {
        set right 0
    }
}
check pair_count   {[llength $strobes] == 3}
check pair_moments {$right}
lassign [schedule 100e-9 22] slow_starts slow_tracks slow_valids
if {[catch {measure::pair_strobes $slow_tracks $slow_valids $slow_starts 100e-9 22} slow_strobes]} {
    puts "FAIL pair_slow: $slow_strobes"
} else {
    check pair_slow {abs([lindex $slow_strobes 2] - ((4.5 + 18 + 22.5) * 100e-9 + 1e-9)) < 1e-15}
}
set late [expr {$period / 5}]
check pair_edge_delay {![catch {measure::pair_strobes [shifted $tracks $late] [shifted $valids $late] $starts $period 11} found]
                       && [llength $found] == 3}

fails_with pair_cycle_late  {*no TRACK pulse*} {measure::pair_strobes [shifted $tracks $period] [shifted $valids $period] $starts $period 11}
fails_with pair_cycle_early {*no TRACK pulse*} {measure::pair_strobes [shifted $tracks -$period] [shifted $valids -$period] $starts $period 11}
fails_with pair_half_sample {*no TRACK pulse*} {measure::pair_strobes [shifted $tracks [expr {3 * $period}]] [shifted $valids [expr {3 * $period}]] $starts $period 11}
fails_with pair_half_cycle  {*no TRACK pulse*} {measure::pair_strobes [shifted $tracks [expr {$period / 2}]] [shifted $valids [expr {$period / 2}]] $starts $period 11}
fails_with pair_latency_22  {*no DVALID pulse*} {measure::pair_strobes $tracks $valids $starts $period 22}
fails_with pair_latency_12  {*no DVALID pulse*} {measure::pair_strobes $tracks $valids $starts $period 12}
fails_with pair_valid_late  {*no DVALID pulse*} {measure::pair_strobes $tracks [shifted $valids $period] $starts $period 11}
fails_with pair_no_valid    {*no DVALID pulse*} {measure::pair_strobes $tracks [lreplace $valids 2 2] $starts $period 11}
fails_with pair_no_track    {*no TRACK pulse*}  {measure::pair_strobes [lreplace $tracks 3 3] $valids $starts $period 11}
fails_with pair_no_valids   {*no DVALID pulse*} {measure::pair_strobes $tracks {} $starts $period 11}
set wide [lreplace $valids 2 2 [list [lindex $valids 2 0] [expr {[lindex $valids 2 1] + $period}]]]
fails_with pair_wide_valid  {*not one cycle*}   {measure::pair_strobes $tracks $wide $starts $period 11}
set long [lreplace $tracks 2 2 [list [lindex $tracks 2 0] [expr {[lindex $tracks 2 1] + $period}]]]
fails_with pair_long_track  {*not half a cycle after*} {measure::pair_strobes $long $valids $starts $period 11}
set extra [lsort -real -index 0 [list {*}$valids [list [expr {[lindex $valids 2 0] + 3 * $period}] [expr {[lindex $valids 2 0] + 4 * $period}]]]]
fails_with pair_extra_valid {*belongs to no sample*} {measure::pair_strobes $tracks $extra $starts $period 11}
set extra [lsort -real -index 0 [list {*}$tracks [list [expr {[lindex $tracks 2 0] + 3 * $period}] [expr {[lindex $tracks 2 0] + 4 * $period}]]]]
fails_with pair_extra_track {*belongs to no sample*} {measure::pair_strobes $extra $valids $starts $period 11}
fails_with pair_no_samples  {*no samples*}     {measure::pair_strobes $tracks $valids {} $period 11}
fails_with pair_backwards   {*do not rise*}    {measure::pair_strobes $tracks $valids [lreverse $starts] $period 11}
fails_with pair_period      {*clock period*}   {measure::pair_strobes $tracks $valids $starts 0 11}
fails_with pair_latency     {*whole number*}   {measure::pair_strobes $tracks $valids $starts $period 11.5}
fails_with pair_garbled     {*not a DVALID pulse*} {measure::pair_strobes $tracks [lreplace $valids 1 1 {1e-7}] $starts $period 11}
