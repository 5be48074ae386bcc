# ============================================================================
# linearity_test.tcl -- known answers for INL, DNL, SNDR and SFDR
# ============================================================================

source [file join [file dirname [info script]] .. scripts linearity.tcl]
source [file join [file dirname [info script]] lib check.tcl]

proc tcl::mathfunc::near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Ideal ramp histogram with 100 hits a code and open end bins
proc ramp {{changes {}}} {
    set counts [lrepeat 256 100]
    lset counts 0 37
    lset counts 255 412
    foreach {code hits} $changes {
        lset counts $code $hits
    }
    return $counts
}

# Quantised sine: amplitude and harmonics in LSB, centred on code 127.5
proc sine {length cycles amplitude {second 0.0} {third 0.0} {quantise 1}} {
    set record {}
    for {set k 0} {$k < $length} {incr k} {
        set phase [expr {6.283185307179586 * $cycles * $k / $length}]
        set value [expr {$amplitude * sin($phase) + $second * sin(2 * $phase + 0.3)
                         + $third * sin(3 * $phase + 1.1)}]
        if {$quantise} {
            lappend record [expr {max(0, min(255, int(floor($value + 128.0))))}]
        } else {
            lappend record $value
        }
    }
    return $record
}

# ----------------------------------------------------------------------------
# Histogram
# ----------------------------------------------------------------------------

set ideal [linearity::histogram [ramp]]
check ramp_dnl_zero  {[dict get $ideal dnl_lsb] == 0.0}
check ramp_inl_zero  {[dict get $ideal inl_lsb] == 0.0}
check ramp_width     {[dict get $ideal width] == 100.0}
check ramp_lengths   {[llength [dict get $ideal dnl]] == 254 && [llength [dict get $ideal inl]] == 254}

# One code 1.5 LSB wide, one 0.5 LSB: DNL +0.5 and -0.5, INL 0.5 between
set wide [linearity::histogram [ramp {100 150 200 50}]]
check wide_dnl       {near([dict get $wide dnl_lsb], 0.5, 1e-12)}
check wide_inl       {near([dict get $wide inl_lsb], 0.5, 1e-12)}
check wide_sign      {near([lindex [dict get $wide dnl] 99], 0.5, 1e-12) && near([lindex [dict get $wide dnl] 199], -0.5, 1e-12)}
check wide_inl_shape {near([lindex [dict get $wide inl] 98], 0.0, 1e-12) && near([lindex [dict get $wide inl] 99], 0.5, 1e-12)
                      && near([lindex [dict get $wide inl] 198], 0.5, 1e-12) && near([lindex [dict get $wide inl] 199], 0.0, 1e-12)}

# DNL worst 0.4 and INL worst 0.6, unequal values in both orders. A sum of
# DNL magnitudes gives 1.2, the first DNL 0.3 and a signed maximum 0.3.
set rising [linearity::histogram [ramp {40 130 60 130 150 80 170 60}]]
check unequal_dnl      {near([dict get $rising dnl_lsb], 0.4, 1e-12)}
check unequal_inl      {near([dict get $rising inl_lsb], 0.6, 1e-12)}
set falling [linearity::histogram [ramp {40 60 60 80 150 130 170 130}]]
check unequal_dnl_back {near([dict get $falling dnl_lsb], 0.4, 1e-12)}
check unequal_inl_back {near([dict get $falling inl_lsb], 0.6, 1e-12)}

# A missing code is DNL -1
set missing [linearity::histogram [ramp {10 0 11 200}]]
check missing_code {near([lindex [dict get $missing dnl] 9], -1.0, 1e-12) && near([dict get $missing dnl_lsb], 1.0, 1e-12)}

# The end bins carry no width
check end_bins {[dict get [linearity::histogram [ramp {0 5000 255 1}]] dnl_lsb] == 0.0}

# Codes counted from a record
set counts [linearity::count {0 3 3 255 3}]
check count_hits   {[lindex $counts 3] == 3 && [lindex $counts 0] == 1 && [lindex $counts 255] == 1}
check count_length {[llength $counts] == 256}

fails_with histogram_short     {*expected 256*}    {linearity::histogram [lrange [ramp] 1 end]}
fails_with histogram_long      {*expected 256*}    {linearity::histogram [concat [ramp] 1]}
fails_with histogram_text      {*not a count*}     {linearity::histogram [ramp {20 many}]}
fails_with histogram_negative  {*not a count*}     {linearity::histogram [ramp {20 -3}]}
fails_with histogram_fraction  {*not a count*}     {linearity::histogram [ramp {20 2.5}]}
fails_with histogram_no_bottom {*reach code 0*}    {linearity::histogram [ramp {0 0}]}
fails_with histogram_no_top    {*reach code 255*}  {linearity::histogram [ramp {255 0}]}
fails_with histogram_empty     {*no hits*}         {linearity::histogram [concat 5 [lrepeat 254 0] 5]}
fails_with count_empty         {*no codes*}        {linearity::count {}}
fails_with count_over          {*not a code*}      {linearity::count {1 256}}
fails_with count_text          {*not a code*}      {linearity::count {1 x}}
fails_with count_negative      {*not a code*}      {linearity::count {1 -1}}

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

# An ideal 8-bit quantiser near full scale gives 6.02 x 8 + 1.76 dB less
# the back-off, and a clean sine no spur at all
set length 4096
set cycles 1781
set quantised [linearity::spectrum [sine $length $cycles 127.0] $cycles]
check quantiser_sndr {near([dict get $quantised sndr_db], 49.92 + 20 * log10(127.0 / 128), 0.5)}
check quantiser_sfdr {[dict get $quantised sfdr_db] > 55.0}
set clean [linearity::spectrum [sine $length $cycles 100.0 0 0 0] $cycles]
check clean_sndr {[dict get $clean sndr_db] > 200}

# Harmonics of 1 % and 0.5 % in both orders: SFDR 40 dB, SNDR 39.03 dB
set second [linearity::spectrum [sine $length $cycles 100.0 1.0 0.5 0] $cycles]
check second_sfdr {near([dict get $second sfdr_db], 40.0, 0.01)}
check second_sndr {near([dict get $second sndr_db], -10 * log10(1.25e-4), 0.01)}
set third [linearity::spectrum [sine $length $cycles 100.0 0.5 1.0 0] $cycles]
check third_sfdr  {near([dict get $third sfdr_db], 40.0, 0.01)}
check third_sndr  {near([dict get $third sndr_db], -10 * log10(1.25e-4), 0.01)}

# A harmonic of 1 % on the quantised record
set spur [linearity::spectrum [sine $length $cycles 120.0 0 1.2] $cycles]
check spur_sfdr {near([dict get $spur sfdr_db], 40.0, 0.3)}
check spur_sndr {near([dict get $spur sndr_db], -10 * log10(1e-4 + pow(10, -49.4 / 10)), 0.5)}

# An offset sits in DC and costs nothing
set offset [lmap value [sine 256 37 100.0 0 1.0 0] {expr {$value + 0.25}}]
check offset_ignored {near([dict get [linearity::spectrum $offset 37] sfdr_db], 40.0, 0.01)}

fails_with spectrum_short      {*16 samples*}         {linearity::spectrum {1 2 3} 1}
fails_with spectrum_not_coherent {*not coherent*}     {linearity::spectrum [sine 256 32 100.0] 32}
fails_with spectrum_nyquist    {*cycles must lie*}    {linearity::spectrum [sine 256 37 100.0] 128}
fails_with spectrum_zero       {*cycles must lie*}    {linearity::spectrum [sine 256 37 100.0] 0}
fails_with spectrum_cycles_text {*cycles must lie*}   {linearity::spectrum [sine 256 37 100.0] many}
fails_with spectrum_text       {*not a sample*}       {linearity::spectrum [lreplace [sine 256 37 100.0] 5 5 x] 37}
fails_with spectrum_nan        {*not a sample*}       {linearity::spectrum [lreplace [sine 256 37 100.0] 5 5 nan] 37}
fails_with spectrum_wrong_bin  {*largest tone*}       {linearity::spectrum [sine 256 37 100.0] 39}
