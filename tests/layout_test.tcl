# ============================================================================
# layout_test.tcl -- RA capacitor pattern counts and common centroid
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout pattern.tcl]
source [file join $root tests lib check.tcl]

# Known answers
set corner [pattern::centroids {{S D D} {D D D} {D D D}}]
check corner_offset  {[dict get $corner S] eq {1 -1.0 1.0}}
set bottom [pattern::centroids {{D D} {D R}}]
check bottom_offset  {[dict get $bottom R] eq {1 0.5 -0.5}}
set ring [pattern::centroids {{F f F} {f D f} {F f F}}]
check ring_centred   {[dict get $ring F] eq {4 0.0 0.0} && [dict get $ring f] eq {4 0.0 0.0}}

# Garbled patterns
fails ragged_row    {pattern::centroids {{S s S} {s D}}}
fails unknown_unit  {pattern::centroids {{S x S}}}
fails empty_pattern {pattern::centroids {}}
set missing [file join [file dirname [info script]] lib check.tcl]
fails missing_block {pattern::from_script $missing}

# The drawn array: 30, 15 and 16 units a side, every centroid at the centre
set drawn [pattern::centroids [pattern::from_script [file join $root layout ra_caps.tcl]]]
foreach {kind units} {S 30 s 30 R 15 r 15 F 16 f 16} {
    lassign [dict get $drawn $kind] count sx sy
    check units_$kind    {$count == $units}
    check centroid_$kind {$sx == 0 && $sy == 0}
}
