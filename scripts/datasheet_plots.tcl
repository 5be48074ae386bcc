# ============================================================================
# datasheet_plots.tcl -- model curves of the datasheet, tt fast mode
# ============================================================================
# The PNGs in doc/ that this script writes (inl_dnl.png, spectrum.png,
# g_estimate.png) are generated files, committed so that the datasheet shows
# them. Run `make datasheet-plots` again after any change to the model, the
# engine or the block parameters, and commit the new PNGs.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts linearity.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts mismatch.tcl]
source [file join $root scripts model_parameters.tcl]

proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Block parameters, fast mode, tt_1p20V_27C
# ----------------------------------------------------------------------------
# The block parameters come from the log of a model_fast run at
# tt_1p20V_27C, and the mismatch table shifts them as the model bench does.
if {[llength $argv] != 1} {
    fail "usage: tclsh scripts/datasheet_plots.tcl MODEL_FAST_LOG"
}
set log [lindex $argv 0]
if {[catch {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set parameters [measure::figures $text $model_run::parameters]
    lassign [mismatch::apply $parameters \
            [mismatch::read_table [file join $root model mismatch.txt]]] parameters
} message]} {
    fail "$log: $message"
}

# ----------------------------------------------------------------------------
# Records, as in the model bench
# ----------------------------------------------------------------------------

set calibration 40000
set ramp        65536
set length      4096
set cycles      1781
set seed        12345
set sample_rate [expr {40e6 / 6}]
set full_scale  128.0

set folder [file join $root build datasheet]
set plots  [file join $root doc]
file mkdir $folder

# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

set options [list -mode fast -build $folder -seed $seed -samples $calibration \
        -ramp $ramp -sine $length -cycles $cycles -trace 1]
dict for {name value} $parameters {
    lappend options -$name $value
}
if {[catch {exec tclsh [file join $root scripts model_run.tcl] {*}$options 2>@1} output]} {
    fail "model run failed: $output"
}
set channel [open [file join $folder figures.txt] w]
puts $channel $output
close $channel
puts $output

proc read_lines {path} {
    if {[catch {linearity::read_record $path} lines]} {
        fail $lines
    }
    return $lines
}

proc write_table {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# ----------------------------------------------------------------------------
# INL and DNL from the calibrated ramp
# ----------------------------------------------------------------------------

set result [linearity::histogram [read_lines [file join $folder ramp.txt]]]
set rows {}
set code 1
foreach dnl [dict get $result dnl] inl [dict get $result inl] {
    lappend rows [list $code [format %.5f $dnl] [format %.5f $inl]]
    incr code
}
write_table [file join $folder linearity.dat] $rows

# ----------------------------------------------------------------------------
# Spectrum of the coherent sine
# ----------------------------------------------------------------------------
# Bins are referred to a full-scale sine of 128 LSB amplitude.

set record [read_lines [file join $folder sine.txt]]
if {[llength $record] != $length} {
    fail "the sine record holds [llength $record] codes, expected $length"
}
set bins [math::fourier::dft $record]
set reference [expr {$length * $full_scale / 2.0}]
set rows {}
for {set k 1} {$k <= $length / 2} {incr k} {
    lassign [lindex $bins $k] re im
    set magnitude [expr {max(hypot($re, $im), $reference * 1e-8)}]
    lappend rows [list [format %.5f [expr {$k * $sample_rate / $length / 1e6}]] \
            [format %.2f [expr {20.0 * log10($magnitude / $reference)}]]]
}
write_table [file join $folder spectrum.dat] $rows

# ----------------------------------------------------------------------------
# Gain estimate during calibration
# ----------------------------------------------------------------------------

set rows {}
foreach line [read_lines [file join $folder trace.txt]] {
    lassign $line samples q
    lappend rows [list $samples [format %.6f [expr {1.0 / $q}]]]
}
write_table [file join $folder g_estimate.dat] $rows

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

set figures [dict create]
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    }
}
foreach name {g inl_lsb dnl_lsb sndr_db sfdr_db} {
    if {![dict exists $figures $name]} {
        fail "the model run printed no $name"
    }
}

set script [string map [list @DIR@ $folder @DOC@ $plots \
        @INL@ [format %.3f [dict get $figures inl_lsb]] \
        @DNL@ [format %.3f [dict get $figures dnl_lsb]] \
        @SNDR@ [format %.2f [dict get $figures sndr_db]] \
        @SFDR@ [format %.2f [dict get $figures sfdr_db]] \
        @G@ [format %.4f [dict get $figures g]]] {
set terminal png size 600,380 font "DejaVu Sans,9"
set grid lc rgb "#d0d0d0"
set key top right

# linearity
set output "@DOC@/inl_dnl.png"
set multiplot layout 2,1 title "Calibrated model, fast mode, tt_1p20V_27C" noenhanced
set xrange [0:255]
set ylabel "DNL (LSB)"
set yrange [-1:1]
unset xlabel
plot "@DIR@/linearity.dat" using 1:2 with steps lc rgb "#1f5fa0" title "DNL, worst @DNL@ LSB"
set ylabel "INL (LSB)"
set xlabel "Code"
plot "@DIR@/linearity.dat" using 1:3 with steps lc rgb "#a03020" title "INL, worst @INL@ LSB"
unset multiplot

# spectrum
set key top left
set output "@DOC@/spectrum.png"
set title "2.899 MHz sine, 4096 samples at 6.67 MS/s, model, tt_1p20V_27C" noenhanced
set xrange [0:3.334]
set yrange [-120:0]
set xlabel "Frequency (MHz)"
set ylabel "Amplitude (dBFS)"
plot "@DIR@/spectrum.dat" using 1:2 with lines lc rgb "#1f5fa0" \
    title "SNDR @SNDR@ dB, SFDR @SFDR@ dB"

# gain estimate
set key top right
set output "@DOC@/g_estimate.png"
set title "Gain estimate 1/q while calibrating, model, fast mode, tt_1p20V_27C" noenhanced
set xrange [0:*]
set yrange [*:*]
set xlabel "Samples"
set ylabel "g"
set arrow 1 from 10000, graph 0 to 10000, graph 1 nohead dashtype 2 lc rgb "#808080"
plot "@DIR@/g_estimate.dat" using 1:2 with lines lc rgb "#1f5fa0" title "g, final @G@"
}]

set path [file join $folder plots.gp]
set channel [open $path w]
puts $channel $script
close $channel
if {[catch {exec gnuplot $path 2>@1} message]} {
    fail "gnuplot failed: $message"
}
foreach name {inl_dnl spectrum g_estimate} {
    set png [file join $plots $name.png]
    puts [format "%-12s %6d bytes" $name.png [file size $png]]
}
